"""TH22_1 layout: static 2-of-2 NCL threshold gate with hysteresis, 8 sites (3.84 um) of the kit's row.

One diffusion strip a band; seven gate columns shared by the NMOS and PMOS strips:

    column   0      1     2     3     4     5     6
    gate     YB     A     Y     Y     B     B     A
    NMOS     output Hold1 Hold1 Hold1 Hold1 Set   Set
    PMOS     output Hold0 Hold0 Hold0 Hold0 Reset Reset
    nodes   Y   VSS   m1    YB    m2   VSS   n1    YB      (PMOS: Y VDD q1 YB q2 VDD p1 YB)

Hold1.Y is two series pairs (A.Y, B.Y) so that YB is a node twice: in the middle (node 3) and at the
right end (node 7). Its NMOS and PMOS contacts are joined only at the right end; node 3 reaches node 7
along each band (link.n_y0, link.p_y0), so the channel is never cut and A, B and Y cross it freely.

Channel: a row 0.05 um below t1 carries Y from the output column to the bridge of columns 2-3 (contact at
its left end); t1 carries A from a jog to column 6 (pad reaching left); t2 carries the inverter's gate YB (pad
reaching right of column 0, fed down from the PMOS link), A from column 1 (pad reaching right) to the jog,
and B on the bridge of columns 4-5 (contact at its right end). Pins: Y below t1, A and B above t2, each
with room for a Via1 on a Metal2 x track and a Metal1 y track.
"""

from clockless_bridge.layout import Cell, Gate, LayoutError, Node, Stack

NAME = "TH22_1"
SITES = 8
# Set NMOS and Reset PMOS widths (nm): the point picked by the sizing sweep (reports/sizing_TH22_1.md).
W_SET = 580
W_RESET = 1120


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    wn, wp, wh = t.nm("nmos.w_max"), t.nm("pmos.w_max"), t.nm("hold.w")
    pw, m1w, m1s, e = t.nm("pad.w"), t.nm("M1.a"), t.nm("M1.b"), t.nm("M1.c1")
    cd, ca, cf, gb = t.nm("Cnt.d"), t.nm("Cnt.a"), t.nm("Cnt.f"), t.nm("Gat.b")
    L = t.nm("Gat.a1")
    xp, yp = t.nm("pin.x_pitch"), t.nm("pin.y_pitch")

    def g(net, n_w, p_w, n_term, p_term):
        return Gate(net, n_w, n_term), Gate(net, p_w, p_term)

    gates = [
        g("YB", wn, wp, "output", "output"),
        g("A", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("B", wh, wh, "Hold1", "Hold0"),
        g("B", W_SET, W_RESET, "Set", "Reset"),
        g("A", W_SET, W_RESET, "Set", "Reset"),
    ]
    nodes = [
        (Node("Y"), Node("Y")),
        (Node("VSS"), Node("VDD")),
        # column 1's A pad reaches into node 2 on t2
        (Node("m1", False, gap=t.nm("gap.one_pad")), Node("q1", False, gap=t.nm("gap.one_pad"))),
        (Node("YB"), Node("YB")),
        (Node("m2", False), Node("q2", False)),
        (Node("VSS"), Node("VDD")),
        # column 6's A pad reaches into node 6 on t1
        (Node("n1", False, gap=t.nm("gap.one_pad")), Node("p1", False, gap=t.nm("gap.one_pad"))),
        (Node("YB"), Node("YB")),
    ]
    # Centre the strip: equal Activ margins at both sides, at least edge.pactiv (P+ Activ inside the pSD).
    probe = Stack(Cell(NAME, t, SITES), 0, nodes, gates)
    grid = t.nm("grid")
    x0 = (c.width - probe.x1) // 2 // grid * grid
    if min(x0, c.width - x0 - probe.x1) < t.nm("edge.pactiv"):
        raise LayoutError(f"{NAME}: the strip is {probe.x1} nm, too wide for {SITES} sites")
    s = Stack(c, x0, nodes, gates)
    col, node = s.col, s.node
    top = t.nm("row.height")
    t1, t2 = c.track("t1"), c.track("t2")
    n_y0, p_y0 = t.nm("link.n_y0"), t.nm("link.p_y0")

    # supplies: each VSS / VDD contact column strapped to its rail
    for i in (1, 5):
        for conts in node(i).n_conts:
            c.m1_over(list(conts), y0=0)
        for conts in node(i).p_conts:
            c.m1_over(list(conts), y1=top)

    # Y: the output column at node 0, through the channel; on its own row y_row to the bridge of columns
    # 2-3, its contact at the bridge's left end. y_row lies M1.b below the Metal1 (vertical endcaps) of
    # the YB contact on t2, so that YB's pad fits in a node of gap.contacted; there the contact keeps
    # Cnt.e and its poly Gat.d from the Hold devices' bands (nmos.y0 + hold.w), far below.
    y_row = t2[0] - e - m1s - m1w
    y_n, y_p = node(0).n_conts[0], node(0).p_conts[0]
    y_col = c.m1(y_n[0].x0, y_n[0].y0 - e, y_n[0].x1, y_p[-1].y1 + e)
    y23 = c.poly_bridge(col(2), col(3), y_row, cx=col(2).x0 + cd + ca // 2)
    c.m1(y_col.x0, y_row, y23.x1, y_row + m1w)

    # YB: node 3 and node 7 joined along both bands; the NMOS and PMOS contacts of node 7 joined at the
    # right end; the PMOS link reaches left to the inverter's gate, whose pad on t2 reaches right of
    # column 0 as far as Gat.b from column 1 allows (Metal1 endcaps vertical, clear of the output column)
    for i in (3, 7):
        c.m1_over(list(node(i).n_conts[0]), y1=n_y0 + m1w)
        c.m1_over(list(node(i).p_conts[0]), y0=p_y0)
    n7, p7 = node(7).n_conts[0], node(7).p_conts[0]
    c.m1(n7[0].x0, n_y0, n7[0].x1, p7[-1].y1)
    c.m1(node(3).n_conts[0][0].x0, n_y0, n7[0].x1, n_y0 + m1w)
    yb_cx = col(1).x0 - gb - cd - ca // 2
    c.poly_pad(col(0).x0, col(1).x0 - gb, "t2", cx=yb_cx, vertical=True)
    c.m1(yb_cx - ca // 2, t2[0], yb_cx + ca // 2, p_y0 + m1w)
    c.m1(yb_cx - ca // 2, p_y0, p7[0].x1, p_y0 + m1w)

    # B: the bridge of columns 4-5 on t2, its contact at the right end
    b45 = c.poly_bridge(col(4), col(5), "t2", cx=col(5).x1 - cd - ca // 2)

    # A: column 1's pad on t2 (reaching right), along t2 to a jog right of Y's contact, down to t1 and on
    # to column 6's pad (reaching left; Metal1 endcaps vertical so the YB column at node 7 keeps M1.b)
    a1 = c.poly_pad(col(1).x0, col(1).x0 + pw, "t2")
    a6 = c.poly_pad(col(6).x1 - pw, col(6).x1, "t1", vertical=True)
    jog_x0 = y23.x1 + m1s
    c.m1(a1.x0, t2[0], jog_x0 + m1w, t2[1])
    c.m1(jog_x0, t1[0], jog_x0 + m1w, t2[1])
    c.m1(jog_x0, t1[0], a6.x1, t1[1])

    # pins: Y below the output's wire; A above t2 on its wire; B above t2 over its contact
    py = c.pin("Y", 1 * xp, 3 * yp)
    c.m1(py.x0, py.y0, py.x1, y_row + m1w)
    pa = c.pin("A", 3 * xp, 5 * yp)
    c.m1(pa.x0, t2[0], pa.x1, pa.y1)
    pb = c.pin("B", 6 * xp, 5 * yp)
    c.m1(b45.x0, t2[0], pb.x1, pb.y1)
    c.supply_labels()
    return c
