"""LSUP_DR_1's layout generator against the template's double-height numbers: the device constants are the
schematic's, the drawn gates add up to its devices, the frame keeps every [double] margin (3.3 V NWell
from the sides and the outline, ThickGateOx inset, thick-oxide N+ Activ from a side, 1.2 V band edges), the
pins sit on the tracks and VDDH is Metal2; a finger too narrow for a contact, a gate under its least
length, a 1.2 V inverter of two fingers and the template's double-height values just past their rules each
fail."""

import re

import klayout.db as db
import pytest

from clockless_bridge.layout import LayoutError
from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import ROOT, Template, TemplateError

T = Template()
CDL = (ROOT / "cells/LSUP_DR_1/LSUP_DR_1.cdl").read_text()
CONST = {"MNI": "NI", "MPI": "PI", "MND": "ND", "MNDB": "NDB", "MPL": "PL", "MPLB": "PLB", "MNO": "NO", "MPO": "PO"}


def cdl_devices():
    """name -> (model, w nm, l nm, ng) for rail T."""
    out = {}
    for name, model, w, l, ng in re.findall(
            r"^(M\w+)_T \S+ \S+ \S+ \S+ (sg13_\w+) w=([\d.]+)u l=([\d.]+)u ng=(\d+)", CDL, re.M):
        out[name] = (model, round(float(w) * 1000), round(float(l) * 1000), int(ng))
    return out


@pytest.fixture(scope="module")
def cell():
    return load_generator("LSUP_DR_1").build(T)


def region(c, layer):
    r = db.Region()
    for b in c.on(layer):
        r.insert(db.Box(b.x0, b.y0, b.x1, b.y1))
    return r.merged()


def test_constants_are_the_schematics():
    # w and l as the schematic's; the fingers are the drawing's own (MND drawn as 0.75 + 0.75 + 2.1 um, MNO as
    # one 1.0 um finger), which signoff's LVS merges into the schematic's device
    gen = load_generator("LSUP_DR_1")
    devs = cdl_devices()
    assert sorted(devs) == sorted(CONST)
    for name, (_model, w, l, _ng) in devs.items():
        k = CONST[name]
        assert (round(getattr(gen, f"W_{k}") * 1000), round(getattr(gen, f"L_{k}") * 1000)) == (w, l), name


def test_drawn_gates_add_up_to_the_schematics_devices(cell):
    # per kind (thick or thin oxide, N or P, L): the summed W of the drawn gates is that of both rails
    act, poly = region(cell, "Activ"), region(cell, "GatPoly")
    tgo, nwell = region(cell, "ThickGateOx"), region(cell, "NWell")
    drawn = {}
    for gate in (act & poly).each():
        b = gate.bbox()
        hv = not (db.Region(b) & tgo).is_empty()
        p = not (db.Region(b) & nwell).is_empty()
        key = ("hv" if hv else "lv", "p" if p else "n", b.width())
        drawn[key] = drawn.get(key, 0) + b.height()
    want = {}
    for model, w, l, _ng in cdl_devices().values():
        key = (model[5:7], model[-4], l)
        want[key] = want.get(key, 0) + 2 * w
    assert drawn == want


def test_frame_keeps_the_double_height_numbers(cell):
    W, H = cell.width, cell.height
    assert H == T.nm("double.height") and W % T.nm("row.site") == 0
    nw = region(cell, "NWell")
    pieces = sorted((p.bbox() for p in nw.each()), key=lambda b: b.left)
    assert len(pieces) == 2                                    # the 1.2 V band and the 3.3 V NWell
    band, nw33 = pieces
    assert (band.left, band.bottom, band.top) == (-T.nm("nwell.x_ext"), T.nm("double.nw12_y0"), T.nm("double.nw12_y1"))
    assert nw33.left - band.right >= T.nm("double.pwell_gap")
    assert W - nw33.right >= T.nm("double.nw33_side")
    assert nw33.bottom >= T.nm("double.nw33_inset") and H - nw33.top >= T.nm("double.nw33_inset")
    tgo = region(cell, "ThickGateOx").bbox()
    inset = T.nm("double.tgo_inset")
    assert tgo.bottom >= inset and H - tgo.top >= inset and W - tgo.right >= inset and tgo.left >= inset
    # thick-oxide N+ Activ: Activ inside ThickGateOx and outside the NWell
    hvn = (region(cell, "Activ") & region(cell, "ThickGateOx")) - nw
    assert W - hvn.bbox().right >= T.nm("double.hvn_side")
    assert hvn.bbox().left - band.right >= T.nm("NW.d1")
    rails = sorted((b.y0, b.y1) for b in cell.on("Metal1") if b.x0 == 0 and b.x1 == W)
    assert rails == [(-220, 220), (3560, 4000), (H - 220, H + 220)]


def test_pins_on_tracks_vddh_on_metal2_and_vss_rails_joined(cell):
    labels = {(lb.text, lb.layer) for lb in cell.labels}
    assert {("A_T", "Metal1.text"), ("A_F", "Metal1.text"), ("Y_T", "Metal1.text"), ("Y_F", "Metal1.text"),
            ("VDD", "Metal1.text"), ("VSS", "Metal1.text"), ("VDDH", "Metal2.text"), ("VSS", "Metal2.text")} == labels
    for lb in cell.labels:
        if lb.text in ("A_T", "A_F", "Y_T", "Y_F"):
            assert lb.x % T.nm("pin.x_pitch") == 0 and lb.y % T.nm("pin.y_pitch") == 0
    m2 = region(cell, "Metal2")
    assert min(min(p.bbox().width(), p.bbox().height()) for p in m2.decompose_convex()) >= T.nm("double.vddh_width")
    vddh = [lb for lb in cell.labels if lb.text == "VDDH"][0]
    assert m2.interacting(db.Region(db.Box(vddh.x - 1, vddh.y - 1, vddh.x + 1, vddh.y + 1))).count() == 1
    # VSS: one Metal2 strap from a Via1 above the bottom rail to its mirror, apart from VDDH's Metal2
    vss = [lb for lb in cell.labels if lb.text == "VSS" and lb.layer == "Metal2.text"][0]
    strap = m2.interacting(db.Region(db.Box(vss.x - 1, vss.y - 1, vss.x + 1, vss.y + 1)))
    assert strap.count() == 1 and not strap.interacting(db.Region(db.Box(vddh.x - 1, vddh.y - 1, vddh.x + 1,
                                                                            vddh.y + 1)))
    vias = region(cell, "Via1") & strap
    assert vias.count() == 2 and vias.bbox().bottom < T.nm("double.vdd_y") // 2 < T.nm("double.vdd_y") * 3 // 2 < vias.bbox().top
    # the 1.2 V pins lie in the 1.2 V section, the 3.3 V pins right of the 3.3 V NWell's left edge
    band_x1 = max(b.x1 for b in cell.on("NWell") if b.x0 < 0)
    xs = {lb.text: lb.x for lb in cell.labels}
    assert xs["A_T"] < band_x1 and xs["A_F"] < band_x1 and xs["Y_T"] > band_x1 + T.nm("NW.b1")


def test_cell_is_its_own_mirror_with_rails_swapped(cell):
    H = cell.height
    for layer in ("Activ", "GatPoly", "Cont", "Metal1", "NWell", "ThickGateOx", "Via1", "Metal2"):
        r = region(cell, layer)
        assert (r ^ r.transformed(db.Trans(db.Trans.M0, db.Vector(0, H)))).is_empty(), layer


@pytest.mark.parametrize("attr, value, msg", [
    ("W_PL", 0.25, "holds no contact"),          # 0.25 um finger: under Cnt.a + 2 Cnt.c = 0.30 um
    ("L_ND", 0.445, "under double.l_hv_n"),      # 5 nm under Gat.a3
    ("L_PO", 0.395, "under double.l_hv_p"),      # 5 nm under Gat.a4
    ("NG_NI", 2, "one finger"),
    ("W_NI", 0.745, "off the template's bands"),  # 5 nm over nmos.w_max
])
def test_sizes_the_drawing_cannot_hold_fail(monkeypatch, attr, value, msg):
    gen = load_generator("LSUP_DR_1")
    monkeypatch.setattr(gen, attr, value)
    with pytest.raises(LayoutError, match=msg):
        gen.build(T)


def test_a_finger_over_the_row_is_folded():
    # 3.0 um in 4 fingers is 4 x 0.75 um (double.hvn_w_max); 3.6 um in 4 takes a fifth finger (5 x 0.72 um);
    # 3.01 um in 4 is off the grid in 5 fingers
    gen = load_generator("LSUP_DR_1")
    wmax = T.nm("double.hvn_w_max")
    assert gen.fingers(3.0, 4, wmax, "MND", 5) == (4, 750)
    assert gen.fingers(3.6, 4, wmax, "MND", 5) == (5, 720)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        gen.fingers(3.01, 4, wmax, "MND", 5)


SRC = (ROOT / "spec/template.toml").read_text()


@pytest.mark.parametrize("old, new, rule", [
    ("hvn_y0    = {value = 0.77,", "hvn_y0    = {value = 0.765,", "TGO.c"),     # gates 0.335 um in ThickGateOx
    ("hvn_w_max = {value = 0.75,", "hvn_w_max = {value = 0.755,", "M1.b"),    # PMOS row 5 nm higher
    ("hvp_w_max = {value = 0.75,", "hvp_w_max = {value = 0.755,", "Gat.b"),   # end caps 0.17 um apart
    ("tgo_inset = {value = 0.43,", "tgo_inset = {value = 0.425,", "TGO.e"),
])
def test_double_height_values_just_past_their_rule_fail(tmp_path, old, new, rule):
    assert old in SRC, old
    p = tmp_path / "template.toml"
    p.write_text(SRC.replace(old, new, 1))
    with pytest.raises(TemplateError, match=rf"< {re.escape(rule)} "):
        Template(p)
