"""Layout primitives measured against the template's numbers: a rail, a tap strip, a contact column, a
transistor stack, a poly pad and a pin; and the refusals (off-grid, no room, unequal column nets)."""

import pytest

from clockless_bridge.layout import Cell, Gate, LayoutError, Node, Stack
from clockless_bridge.template import Template

T = Template()


def nm(k):
    return T.nm(k)


def cell(sites=6):
    return Cell("probe", T, sites)


def test_rail_width_and_place():
    c = cell()
    b = c.rail(nm("rail.vdd_y"))
    assert (b.layer, b.x0, b.x1) == ("Metal1", 0, c.width)
    assert b.h == nm("rail.width") == 440
    assert (b.y0 + b.y1) // 2 == nm("row.height")


def test_tap_strip_contacts_once_a_site():
    c = cell(4)
    boxes = c.tap_strip("p")
    conts = [b for b in boxes if b.layer == "Cont"]
    assert len(conts) == 4
    assert [b.x0 + b.w // 2 for b in conts] == [240, 720, 1200, 1680]
    act = [b for b in boxes if b.layer == "Activ"][0]
    psd = [b for b in boxes if b.layer == "pSD"][0]
    assert (act.y0, act.y1) == (nm("ptap.y0"), nm("ptap.y1"))
    assert psd.y1 - act.y1 == nm("pSD.c1")


def test_contact_column_pitch_and_enclosure():
    c = cell()
    y0 = nm("nmos.y0")
    conts = c.contact_column(1000, y0, y0 + nm("nmos.w_max"))
    assert len(conts) == 2                       # 0.74 um holds two contacts at the 0.34 um pitch
    assert conts[0].y0 - y0 == nm("Cnt.c")
    assert conts[1].y0 - conts[0].y0 == nm("Cnt.a") + nm("Cnt.b")
    assert all(b.w == b.h == nm("Cnt.a") for b in conts)
    assert y0 + nm("nmos.w_max") - conts[-1].y1 >= nm("Cnt.c")


def test_contact_column_needs_room():
    c = cell()
    with pytest.raises(LayoutError, match="no contact fits"):
        c.contact_column(1000, 480, 480 + nm("hold.w") - 5)


def stack(c, w_hold=None):
    wn, wp = nm("nmos.w_max"), nm("pmos.w_max")
    wh = w_hold or nm("hold.w")
    gates = [(Gate("A", wn), Gate("A", wp)), (Gate("B", wh), Gate("B", wh))]
    nodes = [(Node("VSS"), Node("VDD")), (Node("x"), Node("VDD")), (Node("Y"), Node("Y"))]
    return Stack(c, nm("edge.activ"), nodes, gates)


def test_transistor_stack_measures():
    c = cell()
    s = stack(c)
    L = nm("Gat.a1")
    a, b = s.col(0), s.col(1)
    assert a.x1 - a.x0 == L and b.x1 - b.x0 == L
    assert a.x0 - s.x0 == nm("gap.end")
    assert b.x0 - a.x1 == nm("gap.contacted")
    assert s.x1 - b.x1 == nm("gap.end")
    act = [x for x in c.on("Activ") if x.y0 == nm("nmos.y0")]
    wide = [x for x in act if x.h == nm("nmos.w_max")][0]
    narrow = [x for x in act if x.h == nm("hold.w")][0]
    # the wide diffusion stops Gat.d short of the narrow gate; the narrow one reaches the wide gate
    assert b.x0 - wide.x1 == nm("Gat.d")
    assert narrow.x0 == a.x1
    poly = [x for x in c.on("GatPoly") if x.x0 == a.x0][0]
    assert nm("nmos.y0") - poly.y0 == nm("Gat.c")
    assert poly.y1 - nm("pmos.y1") == nm("Gat.c")
    # the middle node takes its contacts in the narrower band
    mid = s.node(1)
    assert len(mid.n_conts[0]) == 1 and mid.n_conts[0][0].y0 == nm("nmos.y0") + nm("Cnt.c")


def test_stack_refuses_columns_with_two_nets():
    c = cell()
    wn, wp = nm("nmos.w_max"), nm("pmos.w_max")
    with pytest.raises(LayoutError, match="NMOS gate A and PMOS gate B"):
        Stack(c, 105, [(Node("VSS"), Node("VDD")), (Node("Y"), Node("Y"))], [(Gate("A", wn), Gate("B", wp))])


def test_stack_refuses_a_device_wider_than_the_band():
    c = cell()
    with pytest.raises(LayoutError, match="gate widths"):
        stack(c, w_hold=nm("nmos.w_max") + 5)


def test_poly_pad_encloses_its_contact():
    c = cell()
    m1 = c.poly_pad(500, 500 + nm("pad.w"), "t1")
    poly = c.on("GatPoly")[-1]
    cont = c.on("Cont")[-1]
    assert cont.x0 - poly.x0 == nm("Cnt.d") and poly.y1 - cont.y1 == nm("Cnt.d")
    assert cont.y0 == nm("channel.t1")
    assert cont.x0 - m1.x0 == nm("M1.c1")
    with pytest.raises(LayoutError, match="Cnt.d"):
        c.poly_pad(500, 500 + nm("pad.w") - 5, "t1")


def test_poly_pad_on_a_row_of_its_own():
    c = cell()
    m1 = c.poly_pad(500, 500 + nm("pad.w"), 1310, vertical=True)
    cont = c.on("Cont")[-1]
    assert (cont.y0, cont.y1) == (1310, 1310 + nm("Cnt.a"))
    assert cont.y0 - m1.y0 == nm("M1.c1") and m1.x0 == cont.x0
    with pytest.raises(LayoutError, match="grid"):
        c.poly_pad(500, 500 + nm("pad.w"), 1312)


def test_pin_leaves_room_for_a_via_on_the_tracks():
    c = cell()
    b = c.pin("A", 2 * nm("pin.x_pitch"), 4 * nm("pin.y_pitch"))
    assert b.w == nm("V1.a") + 2 * nm("V1.c1") and b.h == nm("V1.a") + 2 * nm("V1.c")
    assert c.labels[-1].text == "A"
    with pytest.raises(LayoutError, match="off the Metal2"):
        c.pin("B", 2 * nm("pin.x_pitch") + 5, 4 * nm("pin.y_pitch"))


def test_off_grid_box_fails():
    c = cell()
    with pytest.raises(LayoutError, match="grid"):
        c.box("Metal1", 0, 0, 162, 400)
