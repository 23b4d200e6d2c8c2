"""TH22_1 layout: static 2-of-2 NCL threshold gate with hysteresis, 11 sites (5.28 um) of the kit's row.

One diffusion strip a band; nine gate columns shared by the NMOS and PMOS strips:

    column  0     1     2     3     4     5     6     7     8
    gate    B     A     A     B     A     Y     Y     B     YB
    NMOS    Set   Set   Set   Set   Hold1 Hold1 Hold1 Hold1 output
    PMOS    Reset Reset Reset Reset Hold0 Hold0 Hold0 Hold0 output
    nodes  VSS n1a  YB  n1b  VSS  m2   YB   m1   VSS    Y     (PMOS: VDD p1a YB p1b VDD q2 YB q1 VDD Y)

Set (Reset) is two parallel stacks, each device as wide as the inverter's (0.74 / 1.12 um), so the path is
no weaker than one such device; Hold1 (Hold0) is split into Y-A and Y-B pairs at the least contacted width.

Routing: two channel tracks carry the poly contacts (t1: B and the YB pad of the inverter; t2: A and Y).
YB's NMOS nodes meet on a link along the NMOS band, its PMOS nodes on a link along the PMOS band; the two
links meet in a Metal1 column left of the strip, and the NMOS link rises to the inverter's gate on t1.
Columns 1-2 (A) and 5-6 (Y) are joined by poly bridges. Each pin leaves room for a Via1 on a Metal2 track.
"""

from clockless_bridge.layout import Cell, Gate, Node, Stack

NAME = "TH22_1"
SITES = 11


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    wn, wp, wh = t.nm("nmos.w_max"), t.nm("pmos.w_max"), t.nm("hold.w")
    pw, m1w, m1s, e = t.nm("pad.w"), t.nm("M1.a"), t.nm("M1.b"), t.nm("M1.c1")
    L = t.nm("Gat.a1")
    xp, yp = t.nm("pin.x_pitch"), t.nm("pin.y_pitch")
    two = t.nm("gap.two_pads")

    def g(net, n_w, p_w, n_term, p_term):
        return Gate(net, n_w, n_term), Gate(net, p_w, p_term)

    gates = [
        g("B", wn, wp, "Set", "Reset"),
        g("A", wn, wp, "Set", "Reset"),
        g("A", wn, wp, "Set", "Reset"),
        g("B", wn, wp, "Set", "Reset"),
        g("A", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("B", wh, wh, "Hold1", "Hold0"),
        g("YB", wn, wp, "output", "output"),
    ]
    nodes = [
        # the left end: one contact a band, so the YB links pass over the supply straps
        (Node("VSS", rows=(0,)), Node("VDD", rows=(2,))),
        (Node("n1a", False), Node("p1a", False)),
        # PMOS YB: the lowest contact row is left out, so the pin of A can sit below the PMOS band
        (Node("YB"), Node("YB", rows=(1, 2))),
        (Node("n1b", False), Node("p1b", False)),
        # room for the pad of column 3 (B, on t1) and that of column 4 (A, on t2)
        (Node("VSS", gap=two), Node("VDD", gap=two)),
        (Node("m2", False), Node("q2", False)),
        (Node("YB"), Node("YB")),
        (Node("m1", False), Node("q1", False)),
        # room for the pad of column 7 (B) and the YB pad of column 8, both on t1
        (Node("VSS", gap=two), Node("VDD", gap=two)),
        (Node("Y"), Node("Y")),
    ]
    # The strip starts so that B's pin (Via1 at x = 2 pitches) keeps M1.b from A's bridge pad on t2;
    # the YB column left of column 0's pad then stays inside the cell.
    pin_half = t.nm("pin.via") // 2 + t.nm("V1.c1")
    a12_from_c0 = 2 * L + t.nm("gap.plain") + t.nm("gap.contacted") // 2 - t.nm("Cnt.a") // 2 - e
    x0 = 2 * xp + pin_half + m1s - a12_from_c0 - t.nm("gap.end")
    s = Stack(c, x0, nodes, gates)
    col, node = s.col, s.node
    top = t.nm("row.height")
    t1, t2 = c.track("t1"), c.track("t2")
    n_y0, p_y0 = t.nm("link.n_y0"), t.nm("link.p_y0")

    # supplies: each VSS / VDD contact column strapped to its rail
    for i in (0, 4, 8):
        for conts in node(i).n_conts:
            c.m1_over(list(conts), y0=0)
        for conts in node(i).p_conts:
            c.m1_over(list(conts), y1=top)

    # B on t1: column 0 (pad to the left), column 3 (pad to the right), column 7 (pad to the right)
    b0 = c.poly_pad(col(0).x1 - pw, col(0).x1, "t1")
    c.poly_pad(col(3).x0, col(3).x0 + pw, "t1")
    b7 = c.poly_pad(col(7).x0, col(7).x0 + pw, "t1")
    c.m1(b0.x0, t1[0], b7.x1, t1[1])

    # YB: links along both bands over nodes 2 and 6, joined left of the strip; the inverter's gate on t1
    yb8 = c.poly_pad(col(8).x0 - pw, col(8).x1, "t1", cx=col(8).x0 - pw // 2)
    wall_x1 = b0.x0 - m1s
    wall_x0 = wall_x1 - m1w
    for i in (2, 6):
        c.m1_over(list(node(i).n_conts[0]), y1=n_y0 + m1w)
        c.m1_over(list(node(i).p_conts[0]), y0=p_y0)
    c.m1(wall_x0, n_y0, yb8.x1, n_y0 + m1w)
    c.m1(yb8.x0, n_y0, yb8.x1, yb8.y1)
    c.m1(wall_x0, p_y0, node(6).p_conts[0][0].x1, p_y0 + m1w)
    c.m1(wall_x0, n_y0, wall_x1, p_y0 + m1w)

    # A on t2: the bridge of columns 1-2 and column 4 (pad to the left)
    a12 = c.poly_bridge(col(1), col(2), "t2")
    a4 = c.poly_pad(col(4).x1 - pw, col(4).x1, "t2")
    c.m1(a12.x0, t2[0], a4.x1, t2[1])

    # Y: the output column at node 9, through the channel; to the bridge of columns 5-6 on t2
    y_n, y_p = node(9).n_conts[0], node(9).p_conts[0]
    y_col = c.m1(y_n[0].x0, y_n[0].y0 - e, y_n[0].x1, y_p[-1].y1 + e)
    y56 = c.poly_bridge(col(5), col(6), "t2")
    c.m1(y56.x0, t2[0], y_col.x1, t2[1])

    # pins: B below track t2 left of A; A and Y above track t2, below the PMOS band
    pb = c.pin("B", 2 * xp, 4 * yp)
    c.m1(pb.x0, t1[0], pb.x1, pb.y1)
    pa = c.pin("A", 4 * xp, 5 * yp)
    c.m1(pa.x0, t2[0], pa.x1, pa.y1)
    py = c.pin("Y", 10 * xp, 5 * yp)
    c.m1(py.x0, t2[0], py.x1, py.y1)
    c.supply_labels()
    return c
