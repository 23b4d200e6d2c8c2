"""TH34W2_1's layout generator: 15 sites (one over the width target of architecture section 4, spec/cells.md),
its Activ edge.pactiv from each side, 22 devices as its schematic (GatPoly over Activ), every column one
letter in both bands, the one Metal2 jumper of the last way with every pin metal2.pin_clear from it, and
the two edge wires at the template's y (the channels they pass are checked by Cell.edge_wire)."""

import re

from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import ROOT, Template

T = Template()


def build():
    return load_generator("TH34W2_1").build(T)


def test_fifteen_sites_with_pactiv_margins():
    c = build()
    assert c.width == 15 * T.nm("row.site") == 7200
    act = [b for b in c.on("Activ") if b.y0 >= T.nm("nmos.y0") and b.y1 <= T.nm("pmos.y1")]  # taps excluded
    assert min(b.x0 for b in act) >= T.nm("edge.pactiv")
    assert c.width - max(b.x1 for b in act) >= T.nm("edge.pactiv")


def _gates(c):
    import klayout.db as db

    act, poly = db.Region(), db.Region()
    for b in c.on("Activ"):
        if T.nm("nmos.y0") <= b.y0 and b.y1 <= T.nm("pmos.y1"):
            act.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    for b in c.on("GatPoly"):
        poly.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    return [g.bbox() for g in (act.merged() & poly.merged()).each()]


def test_devices_are_the_schematics():
    gates = sorted((g.width(), g.height()) for g in _gates(build()))
    cdl = (ROOT / "cells/TH34W2_1/TH34W2_1.cdl").read_text()
    devices = sorted((130, round(float(w) * 1000))
                     for w in re.findall(r"^M\w+ .* sg13_lv_[np]mos w=([\d.]+)u", cdl, re.M))
    assert len(devices) == 22
    assert gates == devices


def test_every_column_holds_one_letter():
    """Eleven columns, each an NMOS and a PMOS gate at the same x (no column is split into stubs)."""
    gates = _gates(build())
    n = sorted(g.left for g in gates if g.top <= T.nm("nwell.y0"))
    p = sorted(g.left for g in gates if g.bottom >= T.nm("nwell.y0"))
    assert len(n) == len(p) == 11
    assert n == p


def test_one_metal2_jumper_clear_of_every_pin():
    c = build()
    assert len(c.jumpers) == 1 and len(c.on("Via1")) == 2
    j = c.jumpers[0]
    xc = (j.x0 + j.x1) // 2
    signal = [p for p in c.on("Metal1.pin") if p.h < T.nm("rail.width")]
    assert len(signal) == 5
    assert all(p.x1 <= xc - T.nm("metal2.pin_clear") or p.x0 >= xc + T.nm("metal2.pin_clear") for p in signal)
    assert j.h >= T.nm("metal2.len_min")


def test_edge_wires_at_the_template_y():
    c = build()
    vss = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vss_y0"), T.nm("edgewire.vss_y1"))]
    vdd = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vdd_y0"), T.nm("edgewire.vdd_y1"))]
    assert len(vss) == 1 and len(vdd) == 1
