"""TH22R_1 layout: 2-of-2 NCL gate with hysteresis that resets to NULL, 9 sites (4.32 um) of the kit's row.

TH22_1's drawing (cells/TH22_1/layout.py) with one gate column more at the right end: RESET_B, the reset
NMOS MN8 (0.74 um, x to YB) under the reset PMOS MP8 (0.50 um, YB to VDD). One diffusion strip a band,
eight gate columns shared by the NMOS and PMOS strips:

    column   0      1     2     3     4     5     6     7
    gate     YB     A     Y     Y     B     B     A     RESET_B
    NMOS     MN7    MN3   MN4   MN6   MN5   MN1   MN2   MN8      (W um: .74 .30 .30 .30 .30 .58 .58 .74)
    PMOS     MP7    MP3   MP4   MP6   MP5   MP1   MP2   MP8      (W um: 1.12 .30 .30 .30 .30 1.12 1.12 .50)
    N nodes Y   VSS   m1    x     m2    VSS   n1    x     YB
    P nodes Y   VDD   q1    YB    q2    VDD   p1    YB    VDD

Of the six orders in which both strips run unbroken with one letter a column (all enumerated), every one
puts RESET_B at a strip end with NMOS YB under PMOS VDD; this one keeps TH22_1's columns 0-6 where they are
(strip from x = 0.115 um, as TH22_1). 8 sites do not hold it: 8 columns (1.04 um), two ends (gap.end,
0.68), five contacted nodes (gap.contacted, 1.90) and at least two plain ones (gap.plain, 0.36) make 3.98 um
against 3.84 - 2 x 0.11 (edge.pactiv) = 3.62 um. Why each part:

- x (the top of the pull-down network): NMOS nodes 3 and 7 joined along the NMOS band (link.n_y0 0.94 um),
  as TH22_1 joined its YB there; nothing else reaches x, so MN8 cuts every pull-down path.
- YB: PMOS nodes 3 and 7 joined along the PMOS band (link.p_y0 2.54 um), which reaches left to the
  inverter's gate pad on t2 (as TH22_1). NMOS node 8 (the strip's right end) rises at x = 3.835 um to a jog
  at y = 2.40 um that joins PMOS node 7; the jog stays 0.26 um (M1.b 0.18) under the VDD contact of PMOS
  node 8 (Metal1 from 2.82 um), so VDD node 8 drops straight to its rail.
- RESET_B: a pad reaching left from column 7 into node 7 (gap.contacted 0.38 um: Gat.b 0.18 um to
  column 6), its contact at y = 1.88 um: Cnt.e 0.14 under node 7's PMOS Activ (2.18 um), Metal1 0.21 um
  (M1.b 0.18) left of YB's rise at node 8. Its pin (3.36, 2.10) sits 0.195 um (M1.b) under the YB jog and
  0.19 um right of B's pin.
- A: column 6's pad now reaches right into node 7 on t1 (its poly Gat.d 0.07 over MN8's Activ, 1.22 um;
  its contact Cnt.e 0.14), so node 6 is plain (gap.plain 0.18 um, where TH22_1 kept gap.one_pad 0.35 um):
  the strip is 3.95 um, 0.115 / 0.255 um from the sides (edge.pactiv 0.11).
- Metal1 levels (lower edge, um): 0.94 x (nodes 3-7); 1.31 Y (output column to the bridge of columns
  2-3); 1.36 A (t1, jog to column 6); 1.70 A, B and the inverter's YB pad (t2); 1.88 RESET_B's contact;
  2.10 the input pins' centres; 2.40 the YB jog (nodes 7-8); 2.54 YB (link.p_y0, pad to nodes 3-7).
- Y, A on t2 / t1, B on the bridge of columns 4-5, the inverter's pad and the pins Y (0.48, 1.26),
  A (1.44, 2.10), B (2.88, 2.10): as TH22_1. Every pin with room for a Via1 on a Metal2 x track and a
  Metal1 y track; no Metal2, no edge wire.
"""

from clockless_bridge.layout import Cell, Gate, LayoutError, Node, Stack

NAME = "TH22R_1"
SITES = 9
# Set NMOS and Reset PMOS widths (nm): TH22_1's sizing point (reports/sizing_TH22_1.md); reset devices (CDL).
W_SET = 580
W_RESET = 1120
W_MN8 = 740
W_MP8 = 500
X0 = 115                                   # strip start (nm): TH22_1's, so columns 0-6 stand where they do


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    wn, wp, wh = t.nm("nmos.w_max"), t.nm("pmos.w_max"), t.nm("hold.w")
    pw, m1w, m1s, e = t.nm("pad.w"), t.nm("M1.a"), t.nm("M1.b"), t.nm("M1.c1")
    cd, ca, gb = t.nm("Cnt.d"), t.nm("Cnt.a"), t.nm("Gat.b")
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
        g("RESET_B", W_MN8, W_MP8, "reset", "reset"),
    ]
    nodes = [
        (Node("Y"), Node("Y")),
        (Node("VSS"), Node("VDD")),
        # column 1's A pad reaches into node 2 on t2
        (Node("m1", False, gap=t.nm("gap.one_pad")), Node("q1", False, gap=t.nm("gap.one_pad"))),
        (Node("x"), Node("YB")),
        (Node("m2", False), Node("q2", False)),
        (Node("VSS"), Node("VDD")),
        (Node("n1", False), Node("p1", False)),
        (Node("x"), Node("YB")),
        (Node("YB"), Node("VDD")),
    ]
    s = Stack(c, X0, nodes, gates)
    if min(s.x0, c.width - s.x1) < t.nm("edge.pactiv"):
        raise LayoutError(f"{NAME}: the strip {s.x0}..{s.x1} nm keeps less than edge.pactiv from a side")
    col, node = s.col, s.node
    top = t.nm("row.height")
    t1, t2 = c.track("t1"), c.track("t2")
    n_y0, p_y0 = t.nm("link.n_y0"), t.nm("link.p_y0")

    # supplies: each VSS / VDD contact column strapped to its rail (PMOS node 8: MP8's source)
    for i in (1, 5):
        for conts in node(i).n_conts:
            c.m1_over(list(conts), y0=0)
    for i in (1, 5, 8):
        for conts in node(i).p_conts:
            c.m1_over(list(conts), y1=top)

    # Y: as TH22_1: the output column, its row y_row to the bridge of columns 2-3 (contact at its left end)
    y_row = t2[0] - e - m1s - m1w
    y_n, y_p = node(0).n_conts[0], node(0).p_conts[0]
    y_col = c.m1(y_n[0].x0, y_n[0].y0 - e, y_n[0].x1, y_p[-1].y1 + e)
    y23 = c.poly_bridge(col(2), col(3), y_row, cx=col(2).x0 + cd + ca // 2)
    c.m1(y_col.x0, y_row, y23.x1, y_row + m1w)

    # x: NMOS nodes 3 and 7 joined along the NMOS band
    for i in (3, 7):
        c.m1_over(list(node(i).n_conts[0]), y1=n_y0 + m1w)
    c.m1(node(3).n_conts[0][0].x0, n_y0, node(7).n_conts[0][0].x1, n_y0 + m1w)

    # YB: PMOS nodes 3 and 7 joined along the PMOS band, on to the inverter's gate pad on t2 (as TH22_1);
    # NMOS node 8 rises to the jog at y_jog and joins PMOS node 7, M1.b under PMOS node 8's VDD Metal1
    p3, p7 = node(3).p_conts[0], node(7).p_conts[0]
    n8, vdd8 = node(8).n_conts[0], node(8).p_conts[0]
    y_jog = 2400
    if vdd8[0].y0 - e - (y_jog + m1w) < m1s:
        raise LayoutError(f"{NAME}: YB jog within M1.b of PMOS node 8's VDD Metal1")
    c.m1_over(list(p3), y0=p_y0)
    c.m1_over(list(p7), y0=y_jog)
    yb_cx = col(1).x0 - gb - cd - ca // 2
    c.poly_pad(col(0).x0, col(1).x0 - gb, "t2", cx=yb_cx, vertical=True)
    c.m1(yb_cx - ca // 2, t2[0], yb_cx + ca // 2, p_y0 + m1w)
    c.m1(yb_cx - ca // 2, p_y0, p7[0].x1, p_y0 + m1w)
    c.m1_over(list(n8), y1=y_jog + m1w)
    c.m1(p7[0].x0, y_jog, n8[0].x1, y_jog + m1w)

    # B: the bridge of columns 4-5 on t2, its contact at the right end
    b45 = c.poly_bridge(col(4), col(5), "t2", cx=col(5).x1 - cd - ca // 2)

    # A: column 1's pad on t2 (reaching right), along t2 to a jog right of Y's contact, down to t1 and on
    # to column 6's pad (reaching right into node 7, its poly Gat.d over MN8's Activ)
    a1 = c.poly_pad(col(1).x0, col(1).x0 + pw, "t2")
    a6 = c.poly_pad(col(6).x0, col(6).x0 + pw, "t1", vertical=True)
    jog_x0 = y23.x1 + m1s
    c.m1(a1.x0, t2[0], jog_x0 + m1w, t2[1])
    c.m1(jog_x0, t1[0], jog_x0 + m1w, t2[1])
    c.m1(jog_x0, t1[0], a6.x1, t1[1])

    # RESET_B: a pad reaching left from column 7 into node 7, Gat.b from column 6; its contact Cnt.e
    # under node 7's PMOS Activ (MP2, 1.12 um wide from pmos.y1)
    r_y0 = t.nm("pmos.y1") - W_RESET - t.nm("Cnt.e") - ca
    r_x0 = col(6).x1 + gb
    r_cx = r_x0 + cd + ca // 2
    rp = c.poly_pad(r_x0, col(7).x1, r_y0, cx=r_cx, vertical=True)
    if n8[0].x0 - rp.x1 < m1s:
        raise LayoutError(f"{NAME}: RESET_B's contact Metal1 within M1.b of YB at node 8")

    # pins: Y below the output's wire; A above t2 on its wire; B above t2 over its contact; RESET_B beside
    # its contact, under the YB jog
    py = c.pin("Y", 1 * xp, 3 * yp)
    c.m1(py.x0, py.y0, py.x1, y_row + m1w)
    pa = c.pin("A", 3 * xp, 5 * yp)
    c.m1(pa.x0, t2[0], pa.x1, pa.y1)
    pb = c.pin("B", 6 * xp, 5 * yp)
    c.m1(b45.x0, t2[0], pb.x1, pb.y1)
    pr = c.pin("RESET_B", 7 * xp, 5 * yp)
    c.m1(pr.x0, rp.y0, rp.x1, pr.y1)
    if y_jog - pr.y1 < m1s or pr.x0 - pb.x1 < m1s:
        raise LayoutError(f"{NAME}: RESET_B's pin within M1.b of YB's jog or of B's pin")
    c.supply_labels()
    return c
