"""TH34W2_1 layout: static 3-of-4 NCL threshold gate, A of weight 2, with hysteresis, 15 sites (7.20 um).

Networks (cells/TH34W2_1/TH34W2_1.cdl): NMOS B.C.D + Y.A + (A + Y)(B + C + D), PMOS
A'.Y'.(B' + C' + D') + B'.C'.D'.(A' + Y'). Eleven gate columns; the NMOS and the PMOS strip hold the same
letter in every column, so no column is split:

    column   1     2     3     4     5     6     7     8     9     10      inverter
    gate     B     C     D     Y     A     B     C     D     A     Y       YB
    NMOS     MN1   MN2   MN3   MN4   MN5   MN6   MN7   MN8   MN9   MN10    MN11
      y um   .48   .71 p .71 p .71 p .71 p .48   .48   .48   .48   .48     .48
    PMOS     MP1   MP2   MP3   MP4   MP5   MP6   MP7   MP8   MP9   MP10    MP11
      y um   3.30  3.30  3.30  3.30  3.07 p 3.07 p 3.07 p 3.07 p 3.07 p 3.30  3.30     (channel top)
    N nodes  VSS | m4 | m3 | YB | m2 | VSS | m1 | VSS | m1 | YB (0.80) | m1 ,break, VSS | Y
    P nodes  VDD | p1 | VDD | p1 | p2 | YB | q2 | q1 | q0 | VDD (0.80) | q0 ,break, VDD | Y

(p: the channel of a gate that an edge wire passes, DR16.) Why each part:

- Sections: columns 1-5 hold the Set stack B.C.D and Hold1 Y.A (NMOS) under Hold0 A'.Y'.(B' + C' + D')
  (PMOS); columns 6-10 hold (A + Y)(B + C + D) under the Reset stack B'.C'.D'.(A' + Y'). Both sections
  take their letters in the same order, B C D then the pair, so every column is one letter.
- YB: NMOS node 4 and 10, PMOS node 6 and the inverter's gate. A Metal1 line (the YB line) runs from
  PMOS node 6 to the inverter at the level T_Y, above every signal line; NMOS node 10 joins it by a
  vertical drop between columns 9 and 10, NMOS node 4 by the one Metal2 jumper of the last way, from its
  contact up to the YB line over the lines of C and D (architecture section 4). Without the jumper node 4
  would join the YB line by Metal1 and cut C and D off from columns 7 and 8.
- m1: NMOS nodes 7, 9 and 11. Nodes 7 and 9 join over the VSS node 8 (level T_HI); nodes 9 and 11 join
  under the YB contact of node 10 (level T_LO, between the VSS rail and that contact), so node 10 rises
  free.
- B joins columns 1 and 6 by the VSS-edge wire (passing MN2-MN5); Y joins columns 4 and 10 by the
  VDD-edge wire (passing MP5-MP9). C, D and A join their two columns by Metal1 at the levels T_C, T_D and
  T_A under the YB line; D drops to its pad on column 8 after C's pad on column 7.
- The inverter stands at the right end, its own islands past an Activ break (strips end in m1 and q0):
  the output node is beside column 10, so Y reaches its gates by a short line (T_YO) and the VDD-edge wire.
- Widths: Reset 1.01 um, the widest PMOS the VDD-edge wire passes (edgewire.pass_p_w_max); Set 0.58 um
  and hold 0.30 um as TH22_1 and TH23_1; the inverter equals sg13g2_inv_1.
- Pins: B (0.48, 1.68), C (0.96, 1.68), A (2.40, 1.26), D (4.32, 2.10), Y (6.72, 1.26), each Metal1 with
  room for a Via1, metal2.pin_clear from the jumper in x.
"""

from clockless_bridge.layout import Cell

NAME = "TH34W2_1"
SITES = 15

# Column x (nm, left edge of the gate); index 0 unused so that column k is X[k], the inverter is XI.
L = 130
X = [None, 450, 960, 1470, 1980, 2490, 3030, 3540, 4050, 4560, 5490]
XI = 6510
X_START, N_END, INV_START, X_END = 110, 5960, 6170, 7080
# (net, W, y0) of each NMOS (channel's lower edge); (net, W, y1) of each PMOS (upper edge)
NMOS = [None, ("B", 580, 480), ("C", 580, 710), ("D", 580, 710), ("Y", 300, 710), ("A", 300, 710),
        ("B", 580, 480), ("C", 580, 480), ("D", 580, 480), ("A", 580, 480), ("Y", 300, 480)]
PMOS = [None, ("B", 300, 3300), ("C", 300, 3300), ("D", 300, 3300), ("Y", 300, 3300), ("A", 300, 3070),
        ("B", 1010, 3070), ("C", 1010, 3070), ("D", 1010, 3070), ("A", 1010, 3070), ("Y", 300, 3300)]
INV_N, INV_P = (480, 1220), (2180, 3300)
# Metal1 levels (lower edge, nm)
T_LO, T_HI = 440, 940                       # m1: under node 10's YB contact; over VSS node 8
T_A, T_C, T_D = 1280, 1620, 1960            # the A, C and D lines
T_YS, T_Y = 2340, 2390                      # the YB line: left of PMOS node 6 (the jumper's Via1), right of it
T_P = 2730                                  # p1 and q0 under the VDD contacts
T_YO, T_I = 1450, 1880                      # Y from the output node to column 10; the inverter's gate pad


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    a, e, W = t.nm("Cnt.a"), t.nm("M1.c1"), t.nm("M1.a")
    gc, cf, cc, gd, pd = t.nm("Gat.c"), t.nm("Cnt.f"), t.nm("Cnt.c"), t.nm("Gat.d"), t.nm("Cnt.d")
    top = t.nm("row.height")
    n = [None] + [(y0, y0 + w) for _, w, y0 in NMOS[1:]]
    p = [None] + [(y1 - w, y1) for _, w, y1 in PMOS[1:]]

    def xl(i):                              # left edge of node i (after column i - 1; node 1 is the strip end)
        return X_START if i == 1 else X[i - 1] + L

    def xr(i):                              # right edge of node i
        return X[i] if i <= 10 else N_END

    def mid(i):
        return (xl(i) + xr(i)) // 2

    def hline(x0, x1, y):
        return c.m1(x0, y, x1, y + W)

    def ncont(i, y0, xc=None):              # contact on NMOS node i (1..11)
        return c.node_contact(xl(i), xr(i), n[i - 1] if i > 1 else None, n[i] if i <= 10 else None, y0, xc=xc)

    def pcont(i, y0, xc=None):
        return c.node_contact(xl(i), xr(i), p[i - 1] if i > 1 else None, p[i] if i <= 10 else None, y0, xc=xc)

    def hcap(xc, y0, y1=None):              # Metal1 over a contact, endcaps in x
        return c.m1(xc - a // 2 - e, y0, xc + a // 2 + e, y0 + a if y1 is None else y1)

    def pad(k, y, vertical=False, cx=None):  # poly pad on column k (0: the inverter) with its contact at y
        x = XI if k == 0 else X[k]
        cx = x + L // 2 if cx is None else cx
        return c.poly_pad(cx - a // 2 - pd, cx + a // 2 + pd, y, cx=cx, vertical=vertical)

    # -- diffusion --------------------------------------------------------------------------------------
    for k in range(1, 11):
        c.box("Activ", X[k], n[k][0], X[k] + L, n[k][1])
        c.box("Activ", X[k], p[k][0], X[k] + L, p[k][1])
    c.box("Activ", X_START, n[1][0], X[1], n[1][1])
    c.box("Activ", X_START, p[1][0], X[1], p[1][1])
    for k in range(1, 10):
        c.node_activ(X[k] + L, X[k + 1], n[k], n[k + 1])
        c.node_activ(X[k] + L, X[k + 1], p[k], p[k + 1])
    c.box("Activ", X[10] + L, n[10][0], N_END, n[10][1])
    c.box("Activ", X[10] + L, p[10][0], N_END, p[10][1])
    # the inverter's islands: its VSS / VDD node, its gate, the output node
    for y0, y1 in (INV_N, INV_P):
        c.box("Activ", INV_START, y0, X_END, y1)

    # -- GatPoly: columns and edge wires ----------------------------------------------------------------
    ev0, ev1 = t.nm("edgewire.vss_y0"), t.nm("edgewire.vdd_y1")

    def col(k, y0, y1):
        c.box("GatPoly", X[k], y0, X[k] + L, y1)

    for k in range(1, 11):
        y0 = ev0 if k in (1, 6) else n[k][0] - gc            # B on the VSS-edge wire
        y1 = ev1 if k in (4, 10) else p[k][1] + gc           # Y on the VDD-edge wire
        col(k, y0, y1)
    c.box("GatPoly", XI, INV_N[0] - gc, XI + L, INV_P[1] + gc)
    c.edge_wire("vss", X[1], X[6] + L, passed=[n[k] for k in (2, 3, 4, 5)])
    c.edge_wire("vdd", X[4], X[10] + L, passed=[p[k] for k in (5, 6, 7, 8, 9)])

    # -- VSS: node 1 (strip end), nodes 6 and 8, the inverter's node ------------------------------------
    v1 = X_START + cc + a // 2
    ncont(1, 550, xc=v1)
    c.m1(v1 - a // 2, 0, v1 + a // 2, 760)
    v6 = xr(6) - cf - a // 2                # in column 6's own range, clear of column 5's narrower channel
    ncont(6, 550, xc=v6)
    c.m1(v6 - a // 2, 0, v6 + a // 2, 760)
    ncont(8, 550)
    c.m1(mid(8) - a // 2, 0, mid(8) + a // 2, 760)
    vi = INV_START + cc + a // 2
    for y in (550, 890):
        c.contact(vi, y)
    c.m1(vi - a // 2, 0, vi + a // 2, 1100)

    # -- VDD: node 1, node 3, node 10 (in column 10's range), the inverter's node -------------------------
    pcont(1, 3070, xc=v1)
    hcap(v1, 3070, top)
    pcont(3, 3070)
    hcap(mid(3), 3070, top)
    v10 = 5040 + a // 2
    pcont(10, 3070, xc=v10)
    hcap(v10, 3070, top)
    for y in (2730, 3070):
        c.contact(vi, y)
    hcap(vi, 2730, top)

    # -- p1 (PMOS nodes 2 and 4 under VDD node 3) and q0 (nodes 9 and 11 under VDD node 10) ---------------
    for i in (2, 4):
        pcont(i, 3070)
        hcap(mid(i), T_P, 3070 + a)
    hline(mid(2) - a // 2 - e, mid(4) + a // 2 + e, T_P)
    q11 = N_END - cc - a // 2
    pcont(9, T_P)
    hcap(mid(9), T_P)
    pcont(11, 3070, xc=q11)
    hcap(q11, T_P, 3070 + a)
    hline(mid(9) - a // 2 - e, q11 + a // 2 + e, T_P)

    # -- m1: NMOS nodes 7 and 9 over VSS node 8 (T_HI), 9 and 11 under node 10's YB contact (T_LO) ---------
    m11 = N_END - cc - a // 2
    for i, xc in ((7, mid(7)), (9, mid(9)), (11, m11)):
        ncont(i, 550, xc=xc)
    c.m1(mid(7) - a // 2, 500, mid(7) + a // 2, T_HI + W)
    c.m1(mid(9) - a // 2, T_LO, mid(9) + a // 2, T_HI + W)
    c.m1(m11 - a // 2, T_LO, m11 + a // 2, 760)
    hline(mid(7) - a // 2, mid(9) + a // 2, T_HI)
    hline(mid(9) - a // 2, m11 + a // 2, T_LO)

    # -- YB: node 10's contact and drop, PMOS node 6, the line to the inverter's gate, the jumper -----------
    y10 = v10                               # NMOS node 10's contact in column 9's own range, under VDD's
    ncont(10, 830, xc=y10)
    c.m1(y10 - a // 2, 830 - e, y10 + a // 2, T_Y + W)
    y6 = xl(6) + gd + cc + a // 2           # PMOS node 6's contact in column 6's own range
    pcont(6, T_Y, xc=y6)
    ix = XI + L // 2
    pad(0, T_I, vertical=True)
    hline(y6 - a // 2 - e, ix + a // 2, T_Y)
    c.m1(ix - a // 2, T_I - e, ix + a // 2, T_Y + W)
    # the jumper: NMOS node 4's contact up to the YB line's left end
    j = mid(4)
    ncont(4, 780)
    c.m1(j - 105, 715, j + 105, 1145)                          # Via1 landing, V1.c in x, V1.c1 in y; M1.d
    c.m1(j - 145, T_YS - 20, y6 + a // 2 + e, T_YS + 190)     # the YB line's left part round the Via1
    c.metal2_jumper(j, 765, T_YS - 10)

    # -- C: pad on column 2 (pin), line T_C, pad on column 7 -----------------------------------------------
    pad(2, T_C)
    pad(7, T_C)
    hline(X[2] + L // 2 - a // 2 - e, X[7] + L // 2 + a // 2 + e, T_C)
    c.pin("C", 960, 1680)

    # -- D: pad on column 3, line T_D to its pin, down to the pad on column 8 -------------------------------
    pad(3, T_D)
    d8 = X[8] + L // 2
    pad(8, T_C)
    hline(X[3] + L // 2 - a // 2 - e, 4465, T_D)
    c.m1(d8 - a // 2, T_C, d8 + a // 2, T_D + W)
    c.pin("D", 4320, 2100)

    # -- A: pad on column 5, line T_A (pin), pad on column 9 -------------------------------------------------
    pad(5, T_A)
    pad(9, T_A)
    hline(X[5] + L // 2 - a // 2 - e, X[9] + L // 2 + a // 2 + e, T_A)
    c.pin("A", 2400, 1260)
    c.m1(2255, 1155, 2545, T_A + W)                           # the pin squared up to the line, M1.a

    # -- B: pad on column 1 and its pin ---------------------------------------------------------------------
    pad(1, 1430, vertical=True)
    c.pin("B", 480, 1680)

    # -- Y: the output node, its line to column 10's pad, its pin ----------------------------------------
    yo = X_END - cc - a // 2
    for y in (550, 890):
        c.contact(yo, y)
    for y in (2250, 2590, 2930):
        c.contact(yo, y)
    c.m1(yo - a // 2, 500, yo + a // 2, 3140)
    pad(10, T_YO, vertical=True)
    hline(X[10] + L // 2 - a // 2, yo + a // 2, T_YO)
    c.pin("Y", 6720, 1260)
    c.m1(6575, 1260, yo - a // 2, T_YO + W)                   # the pin joined to the line, no notch

    c.supply_labels()
    return c
