"""LEF abstract of a cell, written from its GDS (never from the generator's own numbers).

    python -m clockless_bridge.lef --gds build/gds/TH22_1.gds --cdl cells/TH22_1/TH22_1.cdl --out build/lef/TH22_1.lef

Size from the prBoundary; a connected piece of Metal1 belongs to a port if a Metal1 text label of the port
lies on it. The port's PIN holds the Metal1.pin shapes drawn on its pieces (the access shapes the
generator placed for a router's Via1, as the kit's LEF gives part of a net's metal as its pin); the rest of
its Metal1, every unlabelled piece, and any Metal2 and Via1 (architecture section 4, the last way) are OBS.
Port directions from the schematic's *.PININFO line. Antenna areas for the router:
an input's ANTENNAGATEAREA is the gate area (GatPoly over Activ) of the poly its Metal1 contacts, an
output's ANTENNADIFFAREA the area of the diffusion (Activ outside GatPoly) its Metal1 contacts. A piece with two port labels, a
port with no piece or no Metal1.pin shape, a Metal1.pin shape outside its port's Metal1, or a size off
the site grid is an error: the writer stops and writes nothing.
Site: CoreSite for one row (row.height); for a double-height cell (double.height, the shifters) the SITE of
lef/clockless_bridge_sites.lef of row.site by double.height; any other height is an error. A supply of its
own on Metal2 (VDDH of a shifter, architecture section 4): the Metal2 piece with the port's Metal2 text
label is its PIN (its Metal2.pin shapes, USE POWER, no SHAPE ABUTMENT); a signal port on Metal2 is an error.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from clockless_bridge.template import ROOT, Template

M1, M1_PIN, M1_TEXT, BOUNDARY = (8, 0), (8, 2), (8, 25), (189, 4)
M2, VIA1 = (10, 0), (19, 0)
M2_PIN, M2_TEXT = (10, 2), (10, 25)
SITES_LEF = ROOT / "lef" / "clockless_bridge_sites.lef"
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY_USE = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}


class LefError(Exception):
    pass


def pininfo(cdl: Path, cell: str) -> dict[str, str]:
    """Port name -> direction letter, from the *.PININFO line under .SUBCKT cell."""
    if not cdl.is_file():
        raise LefError(f"schematic not found: {cdl}")
    lines = cdl.read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = words[2:]
            for nxt in lines[i + 1:]:
                if nxt.upper().startswith("*.PININFO"):
                    info = dict(w.split(":", 1) for w in nxt.split()[1:] if ":" in w)
                    if sorted(info) != sorted(ports):
                        raise LefError(f"{cdl}: PININFO {sorted(info)} differs from the ports {sorted(ports)}")
                    bad = {p: d for p, d in info.items() if d not in DIRECTION}
                    if bad:
                        raise LefError(f"{cdl}: unknown directions {bad}")
                    return {p: info[p] for p in ports}
                if nxt.strip() and not nxt.startswith("*"):
                    break
            raise LefError(f"{cdl}: .SUBCKT {cell} has no *.PININFO line")
    raise LefError(f"{cdl}: no .SUBCKT {cell}")


def site_of(t: Template, h_nm: int, cell: str, sites_lef: Path = SITES_LEF) -> str:
    """The SITE of a cell h_nm tall: the kit's CoreSite for one row (row.height); for double.height the SITE
    of sites_lef whose SIZE is row.site by double.height. Any other height is an error."""
    import re

    site, row, double = t.nm("row.site"), t.nm("row.height"), t.nm("double.height")
    if h_nm == row:
        return "CoreSite"
    if h_nm != double:
        raise LefError(f"{cell}: height {h_nm} nm is neither one row ({row} nm) nor double height ({double} nm)")
    if not sites_lef.is_file():
        raise LefError(f"sites LEF not found: {sites_lef}")
    found = []
    for m in re.finditer(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", sites_lef.read_text(), re.M | re.S):
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(2))
        if size and (round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000)) == (site, double):
            found.append(m.group(1))
    if len(found) != 1:
        raise LefError(f"{sites_lef}: {len(found)} SITEs of {site / 1000} by {double / 1000} um, not one: {found}")
    return found[0]


def _rects(poly, dbu: float) -> list[tuple[float, float, float, float]]:
    import klayout.db as db

    out = []
    for tz in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        b = tz.bbox()
        if tz.num_points() != 4 or tz.area() != b.area():
            raise LefError(f"Metal1 is not Manhattan near {b}")
        out.append((b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return sorted(out)


def write_lef(gds: Path, cdl: Path, cell: str, t: Template, sites_lef: Path = SITES_LEF) -> str:
    import klayout.db as db

    if not gds.is_file():
        raise LefError(f"layout not found: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise LefError(f"{gds}: no cell {cell}")
    dbu = ly.dbu

    def layer(ld):
        return ly.find_layer(*ld)

    bl = layer(BOUNDARY)
    if bl is None or top.bbox_per_layer(bl).empty():
        raise LefError(f"{gds}: {cell} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]})")
    bb = top.bbox_per_layer(bl)
    if bb.left != 0 or bb.bottom != 0:
        raise LefError(f"{gds}: {cell}'s outline does not start at the origin")
    site, row = t.nm("row.site"), t.nm("row.height")
    w_nm, h_nm = round(bb.width() * dbu * 1000), round(bb.height() * dbu * 1000)
    if w_nm % site or h_nm % row:
        raise LefError(f"{cell}: outline {w_nm} x {h_nm} nm is not whole sites of {site} x {row} nm")
    site_name = site_of(t, h_nm, cell, sites_lef)

    ports = pininfo(cdl, cell)
    if layer(M1) is None:
        raise LefError(f"{gds}: {cell} has no Metal1")

    def pieces(metal, text, pin, what: str, only=None):
        """Each merged piece of one metal: a piece carrying a port's text label is that port's, its pin shapes
        (the access shapes the generator drew) its PIN, the rest OBS; an unlabelled piece is OBS. Returns the
        pin rectangles and the pieces by port, and the OBS rectangles. `only`: the ports this metal may carry."""
        ml, tl, pl = layer(metal), layer(text), layer(pin)
        region = db.Region(top.begin_shapes_rec(ml)).merged()
        labels = []
        if tl is not None:
            for it in top.begin_shapes_rec(tl).each():
                sh = it.shape()
                if sh.is_text():
                    labels.append((sh.text_string, it.trans() * (db.Point() + sh.text.trans.disp)))
        pin_shapes = db.Region(top.begin_shapes_rec(pl)) if pl is not None else db.Region()
        stray = pin_shapes - region
        if not stray.is_empty():
            raise LefError(f"{cell}: {what}.pin shape outside {what} at {stray.bbox()}")
        pins: dict[str, list] = {}
        by_port: dict[str, db.Region] = {}
        obs = []
        for poly in region.each():
            names = {n for n, p in labels if poly.inside(db.Point(p.x, p.y)) and n in ports}
            if len(names) > 1:
                raise LefError(f"{cell}: one piece of {what} carries {sorted(names)}: a short")
            if not names:
                obs.extend(_rects(poly, dbu))
                continue
            name = names.pop()
            if only is not None and name not in only:
                raise LefError(f"{cell}: signal port {name} on {what}; signal pins are Metal1")
            piece = db.Region(poly)
            access = (pin_shapes & piece).merged()
            for part in access.each():
                pins.setdefault(name, []).extend(_rects(part, dbu))
            for part in (piece - access).merged().each():
                obs.extend(_rects(part, dbu))
            by_port.setdefault(name, db.Region()).insert(poly)
        return pins, by_port, obs

    pins, pin_metal, obs = pieces(M1, M1_TEXT, M1_PIN, "Metal1")
    # Metal2: a piece carrying a port's Metal2 text label is that port's (a supply of its own, such as VDDH
    # of a shifter: PIN on Metal2 from its Metal2.pin shapes); every other Metal2 and all Via1 are OBS.
    pins2, obs2 = {}, []
    if layer(M2) is not None:
        pins2, metal2, obs2 = pieces(M2, M2_TEXT, M2_PIN, "Metal2", only=SUPPLY_USE)
        for name in metal2:
            pin_metal.setdefault(name, db.Region())
    missing = [p for p in ports if p not in pin_metal]
    if missing:
        raise LefError(f"{cell}: no labelled Metal1 for port(s) {missing}")
    bare = [p for p in ports if p not in pins and p not in pins2]
    if bare:
        raise LefError(f"{cell}: no Metal1.pin shape on the Metal1 of port(s) {bare}")
    upper = {}
    if obs2:
        upper["Metal2"] = obs2
    li = layer(VIA1)
    if li is not None:
        rs = []
        for poly in db.Region(top.begin_shapes_rec(li)).merged().each():
            rs.extend(_rects(poly, dbu))
        if rs:
            upper["Via1"] = rs

    def region_of(ld):
        li = layer(ld)
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    act, gpoly, cont = region_of(ACTIV), region_of(GATPOLY), region_of(CONT)
    diff = act - gpoly
    antenna: dict[str, tuple[str, float]] = {}
    for name, metal in pin_metal.items():
        if name in SUPPLY_USE:
            continue
        conts = cont & metal
        if ports[name] == "I":
            antenna[name] = ("ANTENNAGATEAREA", (gpoly.interacting(conts) & act).area() * dbu * dbu)
        else:
            antenna[name] = ("ANTENNADIFFAREA", diff.interacting(conts).area() * dbu * dbu)

    f = lambda v: f"{v:.3f}".rstrip("0").rstrip(".")  # noqa: E731
    out = [
        f"# Generated by clockless_bridge.lef from {gds.name} and {cdl.name}; do not edit (make lef, then make views).",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {f(w_nm / 1000)} BY {f(h_nm / 1000)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site_name} ;",
    ]
    for name in ports:
        out.append(f"  PIN {name}")
        out.append(f"    DIRECTION {DIRECTION[ports[name]]} ;")
        if name in SUPPLY_USE:
            out.append(f"    USE {SUPPLY_USE[name]} ;")
            if name in pins:                 # a row rail on Metal1; a supply of its own on Metal2 is not
                out.append("    SHAPE ABUTMENT ;")
        else:
            out.append("    USE SIGNAL ;")
        if name in antenna:
            kind, area = antenna[name]
            if kind == "ANTENNAGATEAREA":
                out.append("    ANTENNAMODEL OXIDE1 ;")
            out.append(f"      {kind} {area:.4f} LAYER Metal1 ;")
        out.append("    PORT")
        for lname, rs in (("Metal1", pins.get(name, [])), ("Metal2", pins2.get(name, []))):
            if rs:
                out.append(f"      LAYER {lname} ;")
                for r in rs:
                    out.append(f"        RECT {' '.join(f(v) for v in r)} ;")
        out.append("    END")
        out.append(f"  END {name}")
    if obs or upper:
        out.append("  OBS")
        for name, rs in (("Metal1", obs), *upper.items()):
            if rs:
                out.append(f"    LAYER {name} ;")
                for r in sorted(rs):
                    out.append(f"      RECT {' '.join(f(v) for v in r)} ;")
        out.append("  END")
    out.append(f"END {cell}")
    out.append("")
    out.append("END LIBRARY")
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True)
    ap.add_argument("--cell")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    cell = a.cell or Path(a.gds).stem
    try:
        text = write_lef(Path(a.gds), Path(a.cdl), cell, Template())
    except LefError as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"lef: {cell} -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
