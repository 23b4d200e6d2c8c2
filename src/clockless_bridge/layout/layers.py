"""The kit's GDS layer numbers, taken from ihp-gdsfactory's layer map (ihp.tech.LayerMapIHP).

Importing ihp-gdsfactory takes about 30 s, so the map is read once, on first use.
"""

from __future__ import annotations

from functools import cache

# the project's layer names -> attribute of LayerMapIHP
_NAMES = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "Metal2": "Metal2drawing",
    "Metal2.pin": "Metal2pin",
    "Metal2.text": "Metal2text",
    "Via1": "Via1drawing",
    "pSD": "pSDdrawing",
    "NWell": "NWelldrawing",
    "ThickGateOx": "ThickGateOxdrawing",
    "prBoundary": "prBoundaryboundary",
}


@cache
def _map() -> dict[str, tuple[int, int]]:
    from ihp.tech import LayerMapIHP

    out = {}
    for name, attr in _NAMES.items():
        v = getattr(LayerMapIHP, attr)
        out[name] = (int(v.layer), int(v.datatype)) if hasattr(v, "layer") else (int(v[0]), int(v[1]))
    return out


def gds_layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of one of the project's layer names."""
    try:
        return _map()[name]
    except KeyError:
        raise KeyError(f"no GDS layer for {name!r}") from None


@cache
def activate() -> None:
    """Make ihp-gdsfactory the active gdsfactory PDK (gdsfactory otherwise reads $PDK, which names
    another kit on this machine)."""
    import ihp

    ihp.PDK.activate()
