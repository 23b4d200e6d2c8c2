"""Layout primitives measured against the template's numbers: a rail, a tap strip, a contact column, a
transistor stack, a poly pad and a pin; the kit's ways of TH23_1 (a node between channels at their own
heights, a contact on part of a node, an edge wire and the channels it passes, the Metal2 jumper and the
pins' clearance from it); and the refusals (off-grid, no room, unequal column nets, each just past its
limit)."""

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


# -- the kit's ways beyond one strip a band ----------------------------------------------------------------

def test_node_between_channels_at_their_own_heights():
    c = cell()
    c.node_activ(1000, 1380, (480, 780), (710, 1290))
    act = sorted((b.x0, b.y0, b.x1, b.y1) for b in c.on("Activ"))
    gd = nm("Gat.d")
    # the common range touches both gates; each own range reaches its gate and stops Gat.d short of the other
    assert act == sorted([(1000, 710, 1380, 780), (1000, 480, 1380 - gd, 780), (1000 + gd, 710, 1380, 1290)])


def test_node_without_a_common_range_or_room_is_refused():
    c = cell()
    with pytest.raises(LayoutError, match="share no y range"):
        c.node_activ(1000, 1380, (480, 780), (780, 1290))
    # where both own ranges overlap, 2 Gat.d narrower than the node: Act.a at 0.29 um, 5 nm short at 0.285
    c.node_activ(1000, 1000 + 2 * nm("Gat.d") + nm("Act.a"), (480, 780), (710, 1290))
    with pytest.raises(LayoutError, match="less than Act.a"):
        c.node_activ(1000, 995 + 2 * nm("Gat.d") + nm("Act.a"), (480, 780), (710, 1290))


def test_contact_on_part_of_a_node():
    c = cell()
    cf, cc, gd, a = nm("Cnt.f"), nm("Cnt.c"), nm("Gat.d"), nm("Cnt.a")
    # in the upper channel's own range, Cnt.c right of the lower channel's Gat.d stop: at the limit it fits
    x = 1000 + gd + cc + a // 2
    c.node_contact(1000, 1000 + 410, (480, 780), (710, 1290), 780, xc=x)
    with pytest.raises(LayoutError, match="not Cnt.c inside"):
        c.node_contact(1000, 1000 + 410, (480, 780), (710, 1290), 780, xc=x - 5)
    # Cnt.f from the gate at the left: at the limit and 5 nm past it
    c.node_contact(1000, 1380, (480, 1060), (480, 1060), 550, xc=1000 + cf + a // 2)
    with pytest.raises(LayoutError, match="Cnt.f"):
        c.node_contact(1000, 1380, (480, 1060), (480, 1060), 550, xc=1000 + cf + a // 2 - 5)
    # at a strip's end, Cnt.c from the end
    c.node_contact(1000, 1340, (480, 1060), None, 550, xc=1340 - cc - a // 2)
    with pytest.raises(LayoutError, match="strip's end"):
        c.node_contact(1000, 1340, (480, 1060), None, 550, xc=1340 - cc - a // 2 + 5)


def test_edge_wire_place_and_the_channels_it_passes():
    c = cell()
    b = c.edge_wire("vss", 500, 1500, passed=[(710, 1290)])
    assert (b.layer, b.y0, b.y1) == ("GatPoly", nm("edgewire.vss_y0"), nm("edgewire.vss_y1"))
    b = c.edge_wire("vdd", 500, 1500, passed=[(2060, 3070)])
    assert (b.y0, b.y1) == (nm("edgewire.vdd_y0"), nm("edgewire.vdd_y1"))
    with pytest.raises(LayoutError, match="start at 710"):
        c.edge_wire("vss", 500, 1500, passed=[(705, 1285)])
    with pytest.raises(LayoutError, match="at most 730"):
        c.edge_wire("vss", 500, 1500, passed=[(710, 1445)])
    with pytest.raises(LayoutError, match="end at 3070"):
        c.edge_wire("vdd", 500, 1500, passed=[(2775, 3075)])
    with pytest.raises(LayoutError, match="at most 1010"):
        c.edge_wire("vdd", 500, 1500, passed=[(2055, 3070)])
    with pytest.raises(LayoutError, match="'vss' or 'vdd'"):
        c.edge_wire("top", 500, 1500)


def test_metal2_jumper_length_uniqueness_and_pin_clearance():
    c = cell(12)
    v = nm("V1.a")
    # the least length: Via1 lower edges 0.72 - 2 Mn.c1 - V1.a apart
    gap = nm("metal2.len_min") - 2 * nm("Mn.c1") - v
    with pytest.raises(LayoutError, match="under metal2.len_min"):
        cell(12).metal2_jumper(3360, 1300, 1300 + gap - 5)
    m2 = c.metal2_jumper(3360, 1300, 1300 + gap)
    assert m2.h == nm("metal2.len_min") and m2.w == nm("metal2.w")
    assert len(c.on("Via1")) == 2
    with pytest.raises(LayoutError, match="a second Metal2 jumper"):
        c.metal2_jumper(4320, 1300, 2800)
    # the pin at (2.88, 2.10) is 0.29 um wide, its right edge at 3.025 um: a jumper centred 0.41 um right of
    # it (3.435 um) keeps metal2.pin_clear, one 5 nm nearer does not; in either order of drawing
    ok = cell(12)
    ok.metal2_jumper(3435, 1300, 2800)
    ok.pin("A", 2880, 2100)
    near = cell(12)
    near.metal2_jumper(3430, 1300, 2800)
    with pytest.raises(LayoutError, match="pin_clear"):
        near.pin("A", 2880, 2100)
    first = cell(12)
    first.pin("A", 2880, 2100)
    with pytest.raises(LayoutError, match="pin_clear"):
        first.metal2_jumper(3430, 1300, 2800)
    # and on the jumper's other side: a pin at (3.84, 2.10), left edge 3.695 um, 0.41 um right of 3.285 um
    right = cell(12)
    right.metal2_jumper(3285, 1300, 2800)
    right.pin("C", 3840, 2100)
    other = cell(12)
    other.metal2_jumper(3290, 1300, 2800)
    with pytest.raises(LayoutError, match="pin_clear"):
        other.pin("C", 3840, 2100)
