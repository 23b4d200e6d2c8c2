"""TH23_1 layout: static 2-of-3 NCL threshold gate with hysteresis, 12 sites (5.76 um) of the kit's row.

Networks (cells/TH23_1/TH23_1.cdl): NMOS AB + (A + B)(C + Y) + CY, PMOS Y'C'(A' + B') + A'B'(C' + Y'),
the output inverter at the left. Nine gate columns; each band holds one order of its devices, the same
letter in a column where the two orders agree (columns 0-2, 4, 6-8) and a stub of each band where they
differ (3 and 5):

    column   0     1      2      3         4      5         6      7      8
    gate     YB    B      A      B | Y     C      Y | B     A      Y      C
    NMOS     inv   MN1    MN2    MN3       MN4    MN5       MN6    MN7    MN8
      y um   .48   .48    .71 p  .48       .48    .48       .71 p  .71    .71
    PMOS     inv   MP1    MP2    MP3       MP4    MP5       MP6    MP7    MP8
      y um   3.30  3.07   3.07 p 3.07 p    3.07 p 3.30      3.30   3.30   3.30     (channel top)
    N nodes  Y | VSS (0.89 wide) | n1 | YB | n2 | VSS | n2 (0.41) | YB | n3 | VSS
    P nodes  Y | VDD, break, p4 | VDD | p4 | p3 | YB | p1 (0.41) | p2 | VDD | p2

(p: the channel of a gate that an edge wire passes, DR16.) Why each part:

- Orders: the NMOS order is the one whose repeated nodes nest (n2 around the VSS node 4, YB around both);
  the PMOS order Y'C'(A' + B') then A'B'(C' + Y') puts its one YB node between the two branches, with p4
  and p2 each around a VDD node. Of every pair of such orders these share the most columns, 7 of 9
  (the inverter's included).
- Column 0's inverter shares node 0 with the NMOS strip; the PMOS strip ends in p4, so the inverter's PMOS
  is an island of its own, and the NMOS VSS node 0 is as wide as its end, the break and the p4 end.
- B joins its gates by GatPoly only: along the VSS edge from MN1 to the stub MN3 (passing MN2), along the
  VDD edge from MP1 to the stub MP5 (passing MP2-MP4), and column 1 between the bands. Y joins MN5's stub
  to MN7 along the VSS edge (passing MN6); column 7 carries Y to MP7.
- Metal1 levels in the gap (um, lower edge): 0.94 n2 across VSS node 4; 1.28 YB from the inverter's gate
  pad to YB nodes 2 and 6; 1.70 Y from the output column to the stubs of columns 3 (lowered to 1.655
  between the inverter's pad and the Metal2 via, so that B's pin keeps M1.b) and 5; 2.04 A from column 2
  down to column 6; 2.385 C from column 4 down to column 8; 2.725 p2 under VDD node 7; 2.45 p4 under VDD
  node 1.
- YB's PMOS node 4 sits between the two branches, and Y, A and C cross its x between the bands: Metal1
  from it down to the NMOS YB level would cut all three. It is the last way of architecture section 4: one
  Metal2 jumper from that node's contact down to the YB level, its Via1 landing on a Metal1 pad kept
  M1.b from Y above and n2 below. No pin lies within metal2.pin_clear of it in x.
- Widths: MP5 1.01 um, so that the stub MN5's pad for Y at 1.70 um keeps Gat.b from the stub MP5 above
  it; MN2 and MN6 start at 0.71 um where an edge wire passes them; MN7 and MN8 start at 0.71 um so that
  YB node 6 and the VSS end share one contact range.
- Pins: Y (0.48, 2.10) on the output column, B (1.44, 2.10) on a pad of column 1, A (4.32, 2.10) and C
  (5.28, 2.10) at their drops, each Metal1 shape with room for a Via1, M1.b clear of every other net.
"""

from clockless_bridge.layout import Cell

NAME = "TH23_1"
SITES = 12

# Column x (nm, left edge of the gate); nodes 0.38 um (gap.contacted) except node 0 (0.89) and node 5 (0.41:
# its contact in MN6's range keeps Cnt.c from the corner of MN5's lower range).
X = [505, 1525, 2035, 2545, 3055, 3565, 4105, 4615, 5125]
X_START, X_END = 165, 5595                 # Activ ends: gap.end beyond the first and last columns
P_BREAK = (975, 1185)                      # PMOS: the inverter island's VDD end, Act.b, the p4 end
# (net, W, y0) of each NMOS (y0: the channel's lower edge); (net, W, y1) of each PMOS (y1: upper edge)
NMOS = [("YB", 740, 480), ("B", 580, 480), ("A", 580, 710), ("B", 580, 480), ("C", 580, 480),
        ("Y", 300, 480), ("A", 580, 710), ("Y", 300, 710), ("C", 300, 710)]
PMOS = [("YB", 1120, 3300), ("B", 300, 3070), ("A", 300, 3070), ("Y", 300, 3070), ("C", 300, 3070),
        ("B", 1010, 3300), ("A", 1120, 3300), ("Y", 300, 3300), ("C", 1120, 3300)]
# Metal1 levels (lower edge, nm)
T1, T2, T3, T3L, T4, T5, T6, P4 = 940, 1280, 1700, 1655, 2040, 2385, 2725, 2450


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    L, a, e, W = t.nm("Gat.a1"), t.nm("Cnt.a"), t.nm("M1.c1"), t.nm("M1.a")
    gc, cf = t.nm("Gat.c"), t.nm("Cnt.f")
    n = [(y0, y0 + w) for _, w, y0 in NMOS]
    p = [(y1 - w, y1) for _, w, y1 in PMOS]

    def mid(i):                            # centre of node i (between columns i and i + 1)
        return (X[i] + L + X[i + 1]) // 2

    def hline(x0, x1, y):
        return c.m1(x0, y, x1, y + W)

    # -- diffusion: channels, nodes at the heights of their channels, strip ends -------------------------
    for i, x in enumerate(X):
        c.box("Activ", x, *n[i][:1], x + L, n[i][1])
        c.box("Activ", x, *p[i][:1], x + L, p[i][1])
    c.box("Activ", X_START, n[0][0], X[0], n[0][1])
    c.box("Activ", X[8] + L, n[8][0], X_END, n[8][1])
    for i in range(8):
        c.node_activ(X[i] + L, X[i + 1], n[i], n[i + 1])
    c.box("Activ", X_START, p[0][0], X[0], p[0][1])
    c.box("Activ", X[0] + L, p[0][0], P_BREAK[0], p[0][1])
    c.box("Activ", P_BREAK[1], p[1][0], X[1], p[1][1])
    for i in range(1, 8):
        c.node_activ(X[i] + L, X[i + 1], p[i], p[i + 1])
    c.box("Activ", X[8] + L, p[8][0], X_END, p[8][1])

    # -- GatPoly: columns, stubs, edge wires --------------------------------------------------------------
    ev0, ev1 = t.nm("edgewire.vss_y0"), t.nm("edgewire.vdd_y1")

    def col(i, y0, y1):
        c.box("GatPoly", X[i], y0, X[i] + L, y1)

    col(0, n[0][0] - gc, p[0][1] + gc)
    col(1, ev0, ev1)                                   # B on both edge wires
    col(2, n[2][0] - gc, p[2][1] + gc)
    col(3, ev0, n[3][1] + gc)                          # stub MN3 (B) on the VSS-edge wire
    col(3, T3L - t.nm("Cnt.d"), p[3][1] + gc)          # stub MP3 (Y) down to its pad
    col(4, n[4][0] - gc, p[4][1] + gc)
    col(5, ev0, T3 + a + t.nm("Cnt.d"))                # stub MN5 (Y) on the VSS-edge wire, up to its pad
    col(5, p[5][0] - gc, ev1)                          # stub MP5 (B) on the VDD-edge wire
    col(6, n[6][0] - gc, p[6][1] + gc)
    col(7, ev0, p[7][1] + gc)                          # Y on the VSS-edge wire
    col(8, n[8][0] - gc, p[8][1] + gc)
    c.edge_wire("vss", X[1], X[3] + L, passed=[n[2]])              # B: MN1 to MN3 past MN2
    c.edge_wire("vss", X[5], X[7] + L, passed=[n[6]])              # Y: MN5 to MN7 past MN6
    c.edge_wire("vdd", X[1], X[5] + L, passed=[p[2], p[3], p[4]])  # B: MP1 to MP5 past MP2-MP4

    # -- Y: the output column, its level to the stubs of columns 3 and 5, its pin ------------------------
    ye = X[0] - cf - a // 2                            # contacts of the output node, Cnt.f from column 0
    for y in (550, 890):
        c.node_contact(X_START, X[0], None, n[0], y, xc=ye)
    for y in (2250, 2590, 2930):
        c.node_contact(X_START, X[0], None, p[0], y, xc=ye)
    c.m1(ye - a // 2, 500, ye + a // 2, 3140)
    y3, y5 = X[3] + L // 2, X[5] + L // 2
    c.poly_pad(y3 - a // 2 - t.nm("Cnt.d"), y3 + a // 2 + t.nm("Cnt.d"), T3L)
    c.poly_pad(y5 - a // 2 - t.nm("Cnt.d"), y5 + a // 2 + t.nm("Cnt.d"), T3)
    hline(ye + a // 2 - 10, 1165, T3)                  # over the inverter's YB pad
    c.m1(1005, T3L, 1165, T3 + W)                      # down M1.b clear of the pad's corner
    hline(1005, 3050, T3L)
    c.m1(2890, T3L, 3050, T3 + W)                      # up M1.b clear of the Metal2 via's pad
    hline(2890, y5 + a // 2 + e, T3)
    c.m1(ye + a // 2 - 10, T3, 625, 2205)
    c.pin("Y", 480, 2100)

    # -- YB: the inverter's gate pad, YB nodes 2 and 6, the Metal2 jumper to PMOS node 4 ------------------
    yb = 755                                           # pad contact M1.b clear of the output column
    c.poly_pad(X[0], yb + a // 2 + t.nm("Cnt.d"), 1360, cx=yb)
    for i in (2, 6):
        c.node_contact(X[i] + L, X[i + 1], n[i], n[i + 1], 780)
        c.m1(mid(i) - a // 2, 730, mid(i) + a // 2, T2 + W)
    hline(yb - a // 2 - e, mid(6) + a // 2, T2)
    v4 = mid(4)
    c.m1(v4 - 145, T2, v4 + 145, T2 + 210)             # Via1 landing: V1.c1 in x, V1.c in y
    c.node_contact(X[4] + L, X[5], p[4], p[5], 2840)
    c.m1(v4 - 145, 2790, v4 + 145, 3110)               # the node's contact and the Via1 landing, M1.d
    c.metal2_jumper(v4, T2 + 10, 2825)

    # -- n2: NMOS nodes 3 and 5 joined over the VSS node 4 ------------------------------------------------
    c.node_contact(X[3] + L, X[4], n[3], n[4], 550)
    c.m1(mid(3) - a // 2, 500, mid(3) + a // 2, T1 + W)
    n5 = X[6] - cf - a // 2                            # in MN6's range, Cnt.c from MN5's corner
    c.node_contact(X[5] + L, X[6], n[5], n[6], 780, xc=n5)
    c.m1(n5 - a // 2, 730, n5 + a // 2, T1 + W)
    hline(mid(3) - a // 2, n5 + a // 2, T1)

    # -- VSS: node 0 (two contacts), node 4, the end node 8 -----------------------------------------------
    for xc in (X[0] + L + cf + a // 2, X[1] - cf - a // 2):
        c.node_contact(X[0] + L, X[1], n[0], n[1], 550, xc=xc)
        c.m1(xc - a // 2, 0, xc + a // 2, 760)
    c.node_contact(X[4] + L, X[5], n[4], n[5], 550)
    c.m1(mid(4) - a // 2, 0, mid(4) + a // 2, 760)
    v8 = X[8] + L + cf + a // 2
    c.node_contact(X[8] + L, X_END, n[8], None, 780, xc=v8)
    c.m1(v8 - a // 2, 0, v8 + a // 2, 990)

    # -- VDD: the inverter island's end (upper two contacts, clear of Y's pin), node 1, node 7 -------------
    vi = X[0] + L + cf + a // 2
    for y in (2590, 2930):
        c.node_contact(X[0] + L, P_BREAK[0], p[0], None, y, xc=vi)
    c.m1(vi - a // 2, 2540, vi + a // 2, t.nm("row.height"))
    c.node_contact(X[1] + L, X[2], p[1], p[2], 2840)
    c.m1(mid(1) - a // 2, 2790, mid(1) + a // 2, t.nm("row.height"))
    c.node_contact(X[7] + L, X[8], p[7], p[8], 3070)
    c.m1(mid(7) - a // 2 - e, 3070, mid(7) + a // 2 + e, t.nm("row.height"))

    # -- p4: PMOS end node 0 and node 2 joined under VDD node 1 -------------------------------------------
    p0 = X[1] - cf - a // 2
    c.node_contact(P_BREAK[1], X[1], None, p[1], 2840, xc=p0)
    c.node_contact(X[2] + L, X[3], p[2], p[3], 2840)
    for xc in (p0, mid(2)):
        c.m1(xc - a // 2, P4, xc + a // 2, 3050)
    hline(p0 - a // 2, mid(2) + a // 2, P4)

    # -- p2: PMOS node 6 and the end node 8 joined under VDD node 7 ---------------------------------------
    c.node_contact(X[6] + L, X[7], p[6], p[7], 3070)
    c.m1(mid(6) - a // 2, T6, mid(6) + a // 2, 3280)
    p8 = X[8] + L + cf + a // 2
    c.node_contact(X[8] + L, X_END, p[8], None, T6, xc=p8)
    hline(mid(6) - a // 2, p8 + a // 2 + e, T6)

    # -- A: pad on column 2 at T4, along T4, down to the pad of column 6 at T3; its pin at the drop --------
    a2, a6 = X[2] + L // 2, X[6] + L // 2
    pd = t.nm("Cnt.d")
    c.poly_pad(a2 - a // 2 - pd, a2 + a // 2 + pd, T4)
    c.poly_pad(a6 - a // 2 - pd, a6 + a // 2 + pd, T3)
    drop = y5 + a // 2 + e + t.nm("M1.b")             # M1.b right of Y's pad on column 5
    hline(a2 - a // 2 - e, drop + W, T4)
    c.m1(drop, T3, drop + W, T4 + W)
    hline(drop, a6 + a // 2 + e, T3)
    c.m1(drop, T3, 4465, 2205)
    c.pin("A", 4320, 2100)

    # -- C: pad on column 4 at T5 (reaching left: Cnt.e to PMOS node 4's Activ), along T5, down to the pad of
    #    column 8 at T3; its pin at the drop ------------------------------------------------------------------
    c4, c8 = 3035, X[8] + L // 2
    c.poly_pad(c4 - a // 2 - pd, X[4] + L, T5, cx=c4)
    c.poly_pad(c8 - a // 2 - pd, c8 + a // 2 + pd, T3)
    hline(c4 - a // 2 - e, c8 + a // 2, T5)
    c.m1(c8 - a // 2, T3, c8 + a // 2, T5 + W)
    hline(c8 - a // 2 - e, c8 + a // 2 + e, T3)
    c.m1(c8 - a // 2, T3, 5425, 2205)
    c.pin("C", 5280, 2100)

    # -- B: pad on column 1 at T4 and its pin -------------------------------------------------------------
    b1 = X[1] + L // 2
    c.poly_pad(b1 - a // 2 - pd, b1 + a // 2 + pd, T4)
    c.m1(1295, T4, 1790, T4 + W)                       # with the pin shape, M1.d
    c.pin("B", 1440, 2100)

    c.supply_labels()
    return c
