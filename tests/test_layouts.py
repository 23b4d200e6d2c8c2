"""The layout generators of the built cells, each against its own numbers: its width in sites (TH22_1 and
TH23_1 their width targets of architecture section 4, TH34W2_1 one over its target, spec/cells.md), its
P+ Activ edge.pactiv from each side, its devices as its schematic (GatPoly over Activ, W and L), its
signal pins, its Metal2 jumpers (the last way: at most one, every pin metal2.pin_clear from it in x, at
least metal2.len_min long) and its edge wires at the template's y (the channels they pass are checked by
Cell.edge_wire when the cell is built)."""

import re

import pytest

from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import ROOT, Template

T = Template()

# cell, sites, devices, signal pins, Metal2 jumpers, edge wires (VSS edge, VDD edge)
CELLS = [
    ("TH22_1", 8, 14, 3, 0, (0, 0)),
    ("TH23_1", 12, 18, 4, 1, (2, 1)),
    ("TH34W2_1", 15, 22, 5, 1, (1, 1)),
    ("TH22R_1", 9, 16, 4, 0, (0, 0)),
    ("ISO_NULL_1", 10, 14, 5, 0, (1, 0)),
]
NAMES = [c[0] for c in CELLS]


def build(name):
    return load_generator(name).build(T)


def gates(c):
    """The bounding box of each transistor: merged GatPoly over merged Activ of the bands (taps excluded)."""
    import klayout.db as db

    act, poly = db.Region(), db.Region()
    for b in c.on("Activ"):
        if T.nm("nmos.y0") <= b.y0 and b.y1 <= T.nm("pmos.y1"):
            act.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    for b in c.on("GatPoly"):
        poly.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    return [g.bbox() for g in (act.merged() & poly.merged()).each()]


@pytest.mark.parametrize("name, sites", [(c[0], c[1]) for c in CELLS])
def test_width_in_sites_with_pactiv_margins(name, sites):
    c = build(name)
    assert c.width == sites * T.nm("row.site")
    act = [b for b in c.on("Activ") if b.y0 >= T.nm("nmos.y0") and b.y1 <= T.nm("pmos.y1")]  # taps excluded
    assert min(b.x0 for b in act) >= T.nm("edge.pactiv")
    assert c.width - max(b.x1 for b in act) >= T.nm("edge.pactiv")


@pytest.mark.parametrize("name, count", [(c[0], c[2]) for c in CELLS])
def test_devices_are_the_schematics(name, count):
    found = sorted((g.width(), g.height()) for g in gates(build(name)))
    cdl = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    devices = sorted((130, round(float(w) * 1000))
                     for w in re.findall(r"^M\w+ .* sg13_lv_[np]mos w=([\d.]+)u", cdl, re.M))
    assert len(devices) == count
    assert found == devices


@pytest.mark.parametrize("name, pins, jumpers", [(c[0], c[3], c[4]) for c in CELLS])
def test_jumpers_clear_of_every_pin(name, pins, jumpers):
    c = build(name)
    signal = [p for p in c.on("Metal1.pin") if p.h < T.nm("rail.width")]
    assert len(signal) == pins
    assert len(c.jumpers) == jumpers and len(c.on("Via1")) == 2 * jumpers
    for j in c.jumpers:
        xc = (j.x0 + j.x1) // 2
        assert all(p.x1 <= xc - T.nm("metal2.pin_clear") or p.x0 >= xc + T.nm("metal2.pin_clear")
                   for p in signal)
        assert j.h >= T.nm("metal2.len_min")


@pytest.mark.parametrize("name, wires", [(c[0], c[5]) for c in CELLS])
def test_edge_wires_at_the_template_y(name, wires):
    c = build(name)
    vss = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vss_y0"), T.nm("edgewire.vss_y1"))]
    vdd = [b for b in c.on("GatPoly") if (b.y0, b.y1) == (T.nm("edgewire.vdd_y0"), T.nm("edgewire.vdd_y1"))]
    assert (len(vss), len(vdd)) == wires


def test_th34w2_every_column_holds_one_letter():
    """TH34W2_1: eleven columns, each an NMOS and a PMOS gate at the same x (no column is split into stubs)."""
    found = gates(build("TH34W2_1"))
    n = sorted(g.left for g in found if g.top <= T.nm("nwell.y0"))
    p = sorted(g.left for g in found if g.bottom >= T.nm("nwell.y0"))
    assert len(n) == len(p) == 11
    assert n == p
