"""TH22_1 layout: static 2-of-2 NCL threshold gate with hysteresis, 10 sites (4.80 um) of the kit's row.

One diffusion strip a band; nine gate columns shared by the NMOS and PMOS strips:

    column   0      1     2     3     4     5     6     7     8
    gate     YB     A     Y     Y     B     B     A     A     B
    NMOS     output Hold1 Hold1 Hold1 Hold1 Set   Set   Set   Set
    PMOS     output Hold0 Hold0 Hold0 Hold0 Reset Reset Reset Reset
    nodes   Y   VSS   m1    YB    m2   VSS   n1b   YB   n1a   VSS   (PMOS: Y VDD q1 YB q2 VDD p1b YB p1a VDD)

Set (Reset) is two parallel stacks, each device as wide as the inverter's (0.74 / 1.12 um), so the path is
no weaker than one such device; Hold1 (Hold0) is split into Y-A and Y-B pairs at the least contacted width.

Routing: two channel tracks carry the poly contacts. t1: the inverter's gate YB (pad reaching right of
column 0) and A (column 1, bridge 6-7). t2: Y from the output column to the bridge 2-3, and B (bridge 4-5,
column 8). YB's NMOS nodes meet on a link along the NMOS band, its PMOS nodes on a link along the PMOS
band; the two links meet in a Metal1 column right of the strip, and the NMOS link rises to the inverter's
gate. Each pin leaves room for a Via1 on a Metal2 x track and a Metal1 y track.
"""

from clockless_bridge.layout import Cell, Gate, Node, Stack

NAME = "TH22_1"
SITES = 10


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    wn, wp, wh = t.nm("nmos.w_max"), t.nm("pmos.w_max"), t.nm("hold.w")
    pw, m1w, m1s, e = t.nm("pad.w"), t.nm("M1.a"), t.nm("M1.b"), t.nm("M1.c1")
    cd, ca = t.nm("Cnt.d"), t.nm("Cnt.a")
    xp, yp = t.nm("pin.x_pitch"), t.nm("pin.y_pitch")

    def g(net, n_w, p_w, n_term, p_term):
        return Gate(net, n_w, n_term), Gate(net, p_w, p_term)

    gates = [
        g("YB", wn, wp, "output", "output"),
        g("A", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("Y", wh, wh, "Hold1", "Hold0"),
        g("B", wh, wh, "Hold1", "Hold0"),
        g("B", wn, wp, "Set", "Reset"),
        g("A", wn, wp, "Set", "Reset"),
        g("A", wn, wp, "Set", "Reset"),
        g("B", wn, wp, "Set", "Reset"),
    ]
    nodes = [
        (Node("Y"), Node("Y")),
        # room for the YB pad of column 0 and the A pad of column 1, both on t1
        (Node("VSS", gap=t.nm("gap.two_pads")), Node("VDD", gap=t.nm("gap.two_pads"))),
        (Node("m1", False), Node("q1", False)),
        (Node("YB"), Node("YB")),
        (Node("m2", False), Node("q2", False)),
        (Node("VSS"), Node("VDD")),
        (Node("n1b", False), Node("p1b", False)),
        # PMOS YB: the lowest contact row is left out, clear of the pins above track t2
        (Node("YB"), Node("YB", rows=(1, 2))),
        (Node("n1a", False), Node("p1a", False)),
        # the right end: one contact a band, so the YB links pass over the supply straps
        (Node("VSS", rows=(0,)), Node("VDD", rows=(2,))),
    ]
    # Place the strip so that the Activ margin on the left equals the Metal1 margin right of the YB column.
    probe = Stack(Cell(NAME, t, SITES), 0, nodes, gates)
    right = probe.col(8).x0 + pw // 2 + ca // 2 + m1s + m1w
    grid = t.nm("grid")
    x0 = (c.width - right) // 2 // grid * grid
    s = Stack(c, x0, nodes, gates)
    col, node = s.col, s.node
    top = t.nm("row.height")
    t1, t2 = c.track("t1"), c.track("t2")
    n_y0, p_y0 = t.nm("link.n_y0"), t.nm("link.p_y0")

    # supplies: each VSS / VDD contact column strapped to its rail
    for i in (1, 5, 9):
        for conts in node(i).n_conts:
            c.m1_over(list(conts), y0=0)
        for conts in node(i).p_conts:
            c.m1_over(list(conts), y1=top)

    # Y: the output column at node 0, through the channel; on t2 to the bridge of columns 2-3, its
    # contact at the bridge's left end
    y_n, y_p = node(0).n_conts[0], node(0).p_conts[0]
    y_col = c.m1(y_n[0].x0, y_n[0].y0 - e, y_n[0].x1, y_p[-1].y1 + e)
    y23 = c.poly_bridge(col(2), col(3), "t2", cx=col(2).x0 + cd + ca // 2)
    c.m1(y_col.x0, t2[0], y23.x1, t2[1])

    # B on t2: the bridge of columns 4-5 (contact at its right end) and column 8 (pad to the right,
    # Metal1 endcaps vertical so the YB column keeps M1.b from it)
    b45 = c.poly_bridge(col(4), col(5), "t2", cx=col(5).x1 - cd - ca // 2)
    b8 = c.poly_pad(col(8).x0, col(8).x0 + pw, "t2", vertical=True)
    c.m1(b45.x0, t2[0], b8.x1, t2[1])

    # A on t1: column 1 (pad to the left) and the bridge of columns 6-7
    a1 = c.poly_pad(col(1).x1 - pw, col(1).x1, "t1")
    a67 = c.poly_bridge(col(6), col(7), "t1")
    c.m1(a1.x0, t1[0], a67.x1, t1[1])

    # YB: links along both bands over nodes 3 and 7, joined right of the strip; the NMOS link rises to the
    # inverter's gate, whose pad reaches a whole pad width right of column 0 to keep clear of the Y column
    yb0 = c.poly_pad(col(0).x0, col(0).x1 + pw, "t1", cx=col(0).x1 + pw // 2)
    wall_x0 = b8.x1 + m1s
    wall_x1 = wall_x0 + m1w
    for i in (3, 7):
        c.m1_over(list(node(i).n_conts[0]), y1=n_y0 + m1w)
        c.m1_over(list(node(i).p_conts[0]), y0=p_y0)
    c.m1(yb0.x0, n_y0, wall_x1, n_y0 + m1w)
    c.m1(yb0.x0, n_y0, yb0.x1, yb0.y1)
    c.m1(node(3).p_conts[0][0].x0, p_y0, wall_x1, p_y0 + m1w)
    c.m1(wall_x0, n_y0, wall_x1, p_y0 + m1w)

    # pins: Y and B above track t2, below the PMOS band; A above t1 between the Y and B pads on t2
    py = c.pin("Y", 2 * xp, 5 * yp)
    c.m1(py.x0, t2[0], py.x1, py.y1)
    pb = c.pin("B", 7 * xp, 5 * yp)
    c.m1(pb.x0, t2[0], pb.x1, pb.y1)
    pa = c.pin("A", 5 * xp, 4 * yp, vertical=True)
    c.m1(pa.x0, t1[0], pa.x1, pa.y1)
    c.supply_labels()
    return c
