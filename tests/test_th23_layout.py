"""TH23_1's layout generator: 12 sites (the width target of architecture section 4), its Activ edge.pactiv
from each side, 18 devices as its schematic (GatPoly over Activ), the one Metal2 jumper of the last way with
every pin metal2.pin_clear from it, and the three edge wires at the template's y with the channels they pass
(each checked by Cell.edge_wire)."""

import re

from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import ROOT, Template

T = Template()


def test_twelve_sites_with_pactiv_margins():
    c = load_generator("TH23_1").build(T)
    assert c.width == 12 * T.nm("row.site") == 5760
    act = [b for b in c.on("Activ") if b.y0 >= T.nm("nmos.y0") and b.y1 <= T.nm("pmos.y1")]  # taps excluded
    assert min(b.x0 for b in act) >= T.nm("edge.pactiv")
    assert c.width - max(b.x1 for b in act) >= T.nm("edge.pactiv")


def test_devices_are_the_schematics():
    import klayout.db as db

    c = load_generator("TH23_1").build(T)
    act, poly = db.Region(), db.Region()
    for b in c.on("Activ"):
        if T.nm("nmos.y0") <= b.y0 and b.y1 <= T.nm("pmos.y1"):
            act.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    for b in c.on("GatPoly"):
        poly.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    gates = sorted((g.bbox().width(), g.bbox().height()) for g in (act.merged() & poly.merged()).each())
    cdl = (ROOT / "cells/TH23_1/TH23_1.cdl").read_text()
    devices = sorted((130, round(float(w) * 1000))
                     for w in re.findall(r"^M\w+ .* sg13_lv_[np]mos w=([\d.]+)u", cdl, re.M))
    assert len(devices) == 18
    assert gates == devices


def test_one_metal2_jumper_clear_of_every_pin():
    c = load_generator("TH23_1").build(T)
    assert len(c.jumpers) == 1 and len(c.on("Via1")) == 2
    j = c.jumpers[0]
    xc = (j.x0 + j.x1) // 2
    pins = c.on("Metal1.pin")
    signal = [p for p in pins if p.h < T.nm("rail.width")]
    assert len(signal) == 4
    assert all(p.x1 <= xc - T.nm("metal2.pin_clear") or p.x0 >= xc + T.nm("metal2.pin_clear") for p in signal)
    assert j.h >= T.nm("metal2.len_min")


def test_edge_wires_at_the_template_y():
    c = load_generator("TH23_1").build(T)
    vss = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vss_y0"), T.nm("edgewire.vss_y1"))]
    vdd = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vdd_y0"), T.nm("edgewire.vdd_y1"))]
    assert len(vss) == 2 and len(vdd) == 1
