"""ISO_NULL_1 layout: dual-rail NULL clamp, Y_T = A_T & !ISO, Y_F = A_F & !ISO, 10 sites (4.80 um).

Schematic cells/ISO_NULL_1/ISO_NULL_1.cdl: two AND2 (a NAND of the rail and ISOB, then an output
inverter; sg13g2_and2_1's sizes) around one ISO inverter. Seven gates in mirror order; the NMOS band
holds three Activ islands, the PMOS band two:

    gate          nt     A_T    ISOB   ISO     ISOB   A_F    nf
    NMOS x um     0.49   1.00   1.31   2.335   3.36   3.67   4.18     (left edge of the gate)
    NMOS W um     0.74   0.64   0.64   0.64 p  0.64   0.64   0.74     (from y 0.48; p: from 0.71)
    PMOS x um     0.49   1.00   1.52   2.03    3.15   3.67   4.18
    PMOS W um     1.12   0.84   0.84   0.84    0.84   0.84   1.12     (to y 3.30)
    N nodes   Y_T | VSS | t1 (0.18) | nt ,break, VSS | ISOB ,break, nf | f1 (0.18) | VSS | Y_F
    P nodes   Y_T | VDD | nt | VDD | ISOB ,break, VDD | nf | VDD | Y_F

(p: passed by the VSS-edge wire, DR16.) Why each part:

- Width: the NMOS graph has six odd nodes (Y_T, nt, ISOB, nf, Y_F, and VSS of degree 5), so three islands
  at least: 6 ends x 0.34 (gap.end) + 7 gates x 0.13 + t1, f1 x 0.18 (gap.plain) + 2 nodes x 0.38
  (gap.contacted) + 2 breaks x 0.21 (Act.b) = 4.49 um, + 2 x 0.105 (edge.activ) = 4.70 um: 10 sites; 9 sites
  (4.32 um) cannot hold it. The PMOS graph (odd: Y_T, ISOB, Y_F, VDD) takes two islands, 4.38 um.
- Series order: A_T (A_F) at VSS, ISOB at the NAND output, so that the ISOB gates are the inner two and
  the NAND output node ends its island beside a break.
- Columns: nt, A_T, A_F, nf are straight. ISOB jogs between the bands (y 1.68-1.81 um) because the PMOS
  node nt (nf) is contacted, 0.38 um, where the NMOS node t1 (f1) is plain, 0.18 um; ISO jogs (y 1.50-1.63
  um) because the ISO NMOS island lies 0.305 um right of the ISO PMOS.
- ISOB: the VSS-edge wire (x 1.31-3.49 um) joins its two NMOS gates, passing the ISO NMOS (0.71 um up,
  edgewire.pass_n_y0); the jogs carry it to the PMOS gates; one poly contact (x 3.05-3.21, y 1.75-1.91
  um) on a pad of the right jog.
- Metal1 levels (lower edge, um): 1.36 nt (nf): the inverter's gate contact (Cnt.e 0.14 over its 1.22 um
  NMOS) to the NMOS end node, the PMOS node dropping to it at x 1.245 (3.395); 1.75 ISOB line from the ISO
  NMOS drain to its poly contact (M1.b 0.18 over the nf line); 1.84 A_T (A_F) pad contact (Gat.b 0.18 over
  the inverter's gate pad); 2.045 ISO pad contact (Cnt.e under the PMOS band); 2.48 ISOB join to the ISO
  PMOS drain (M1.b under the one VDD contact, 2.87 um, of PMOS island 2).
- Signal Metal1 between y 0.50 and 3.14 um (M1.e 0.22 from the 0.44 um rails).
- Pins (um): Y_T (0.48, 2.10), A_T (0.96, 2.10), ISO (1.92, 2.10), A_F (3.84, 2.10), Y_F (4.32, 2.10), each
  Metal1 with room for a Via1 (pin.via), M1.b from every other net. No Metal2.
"""

from clockless_bridge.layout import Cell

NAME = "ISO_NULL_1"
SITES = 10

L = 130
# gate columns (left edge, nm): index 0 nt, 1 A_T, 2 ISOB, 3 ISO, 4 ISOB, 5 A_F, 6 nf
XN = [490, 1000, 1310, 2335, 3360, 3670, 4180]
XP = [490, 1000, 1520, 2030, 3150, 3670, 4180]
# channels (y0, y1) of each NMOS and PMOS
NCH = [(480, 1220), (480, 1120), (480, 1120), (710, 1350), (480, 1120), (480, 1120), (480, 1220)]
PCH = [(2180, 3300), (2460, 3300), (2460, 3300), (2460, 3300), (2460, 3300), (2460, 3300), (2180, 3300)]
# Activ islands (x0, x1): NMOS I1 (columns 0-2), I2 (3), I3 (4-6); PMOS P1 (0-3), P2 (4-6)
N_ISL = [(150, 1780), (1995, 2805), (3020, 4650)]
P_ISL = [(150, 2500), (2810, 4650)]
# Metal1 levels and pads (lower edge, nm)
T_N = 1360          # nt / nf line: the inverter's gate contact, Cnt.e above its NMOS (1.22 um)
T_A = 1840          # A_T / A_F pad contact: M1.b above the nt line's gate pad
T_B = 1750          # ISOB line and its poly contact: M1.b above the nf line
T_I = 2045          # ISO pad contact: Cnt.e below the PMOS band
T_J = 2480          # ISOB join to the ISO PMOS drain: M1.b below the VDD contact of PMOS P2
Y_JB, Y_JI = 1680, 1500   # ISOB and ISO poly jogs (lower edge)


def build(t):
    c = Cell(NAME, t, SITES)
    c.frame()
    a, e, W = t.nm("Cnt.a"), t.nm("M1.c1"), t.nm("M1.a")
    gc, cd = t.nm("Gat.c"), t.nm("Cnt.d")
    top = t.nm("row.height")
    ev0 = t.nm("edgewire.vss_y0")
    xp, yp = t.nm("pin.x_pitch"), t.nm("pin.y_pitch")

    # -- diffusion ----------------------------------------------------------------------------------------
    def strip(xs, ch, cols, x0, x1):
        """Channels of cols, the nodes between them, the island's ends at x0 and x1."""
        for k in cols:
            c.box("Activ", xs[k], *ch[k][:1], xs[k] + L, ch[k][1])
        c.box("Activ", x0, ch[cols[0]][0], xs[cols[0]], ch[cols[0]][1])
        c.box("Activ", xs[cols[-1]] + L, ch[cols[-1]][0], x1, ch[cols[-1]][1])
        for k, j in zip(cols, cols[1:]):
            if ch[k] == ch[j]:                           # same heights: one rectangle (t1, f1 are 0.18 um)
                c.box("Activ", xs[k] + L, ch[k][0], xs[j], ch[k][1])
            else:
                c.node_activ(xs[k] + L, xs[j], ch[k], ch[j])

    strip(XN, NCH, [0, 1, 2], *N_ISL[0])
    strip(XN, NCH, [3], *N_ISL[1])
    strip(XN, NCH, [4, 5, 6], *N_ISL[2])
    strip(XP, PCH, [0, 1, 2, 3], *P_ISL[0])
    strip(XP, PCH, [4, 5, 6], *P_ISL[1])

    def ncont(xl, xr, left, right, ys, xc=None):
        return [c.node_contact(xl, xr, None if left is None else NCH[left], None if right is None else NCH[right],
                               y, xc=xc) for y in ys]

    def pcont(xl, xr, left, right, ys, xc=None):
        return [c.node_contact(xl, xr, None if left is None else PCH[left], None if right is None else PCH[right],
                               y, xc=xc) for y in ys]

    # -- GatPoly --------------------------------------------------------------------------------------------
    def poly(x0, y0, x1, y1):
        c.box("GatPoly", x0, y0, x1, y1)

    for k in (0, 1, 5, 6):                               # straight columns
        poly(XN[k], NCH[k][0] - gc, XN[k] + L, PCH[k][1] + gc)
    for k in (2, 4):                                     # ISOB: NMOS stub from the edge wire, jog, PMOS stub
        poly(XN[k], ev0, XN[k] + L, Y_JB + L)
        poly(min(XN[k], XP[k]), Y_JB, max(XN[k], XP[k]) + L, Y_JB + L)
        poly(XP[k], Y_JB, XP[k] + L, PCH[k][1] + gc)
    c.edge_wire("vss", XN[2], XN[4] + L, passed=[NCH[3]])
    poly(XN[3], NCH[3][0] - gc, XN[3] + L, Y_JI + L)     # ISO: NMOS column, jog left, PMOS column
    poly(XP[3], Y_JI, XN[3] + L, Y_JI + L)
    poly(XP[3], Y_JI, XP[3] + L, PCH[3][1] + gc)

    # -- VSS: the inverters' nodes, the ISO source ------------------------------------------------------------
    cc, cf = t.nm("Cnt.c"), t.nm("Cnt.f")
    for xl, xr, lt, rt in ((XN[0] + L, XN[1], 0, 1), (XN[5] + L, XN[6], 5, 6)):
        cs = ncont(xl, xr, lt, rt, (550, 890))
        c.m1(cs[0].x0, 0, cs[0].x1, cs[-1].y1 + e)
    cs = ncont(N_ISL[1][0], XN[3], None, 3, (780, 1120), xc=N_ISL[1][0] + cc + a // 2)
    c.m1(cs[0].x0, 0, cs[0].x1, cs[-1].y1 + e)

    # -- VDD: the inverters' nodes, the node between ISOB and ISO, the start of P2 ---------------------------
    for xl, xr, lt, rt in ((XP[0] + L, XP[1], 0, 1), (XP[5] + L, XP[6], 5, 6), (XP[2] + L, XP[3], 2, 3)):
        cs = pcont(xl, xr, lt, rt, (2530, 2870))
        c.m1(cs[0].x0, cs[0].y0 - e, cs[0].x1, top)
    cs = pcont(P_ISL[1][0], XP[4], None, 4, (2870,), xc=P_ISL[1][0] + cc + a // 2)   # one row: M1.b over T_J
    c.m1(cs[0].x0, cs[0].y0 - e, cs[0].x1, top)

    # -- Y_T, Y_F: the output nodes at the ends, a column each, the pins -------------------------------------
    for xl, xr, lt, rt, px in ((N_ISL[0][0], XN[0], None, 0, 1), (XN[6] + L, N_ISL[2][1], 6, None, 9)):
        ns = ncont(xl, xr, lt, rt, (550, 890), xc=(xr - cf - a // 2) if rt is not None else (xl + cf + a // 2))
        ps = pcont(xl, xr, lt, rt, (2250, 2590, 2930), xc=ns[0].x0 + a // 2)
        c.m1(ns[0].x0, ns[0].y0 - e, ns[0].x1, ps[-1].y1 + e)
        pin = c.pin("Y_T" if px == 1 else "Y_F", px * xp, 5 * yp)
        c.m1(min(pin.x0, ns[0].x0), pin.y0, max(pin.x1, ns[0].x1), pin.y1)

    # -- nt, nf: the inverter's gate pad (reaching inwards), the line T_N to the NMOS end node beside ISOB,
    #    the PMOS node between the NAND's gates dropping to it ---------------------------------------------
    pw = t.nm("pad.w")
    for pad_x0, nx, ns_args, ps_args in (
            (XN[0], XN[2] + L + cf + a // 2, (XN[2] + L, N_ISL[0][1], 2, None), (XP[1] + L, XP[2], 1, 2)),
            (XN[6] + L - pw, XN[4] - cf - a // 2, (N_ISL[2][0], XN[4], None, 4), (XP[4] + L, XP[5], 4, 5))):
        ns = ncont(*ns_args, (550, 890), xc=nx)
        px = (ps_args[0] + ps_args[1]) // 2                 # Cnt.f + 5 nm each side: x 1.245 (3.395), M1.b
        ps = pcont(*ps_args, (2530, 2870), xc=px)           # from the A_T (A_F) pin
        g = c.poly_pad(pad_x0, pad_x0 + pw, T_N, vertical=True)
        c.m1(min(g.x0, nx - a // 2), T_N, max(g.x1, nx + a // 2), T_N + W)
        c.m1(nx - a // 2, ns[0].y0 - e, nx + a // 2, T_N + W)
        c.m1(px - a // 2, T_N, px + a // 2, ps[-1].y1 + e)

    # -- A_T, A_F: pad reaching outwards from the column (M1.b from the PMOS drop), the pin above it ----------
    for k, cx, px in ((1, 980, 2), (5, 3820, 8)):         # contact x 0.90-1.06 (3.74-3.90): M1.b 0.185 from
        x0 = cx - a // 2 - cd                            # the nt (nf) drop; pad Gat.b 0.21 from the inverter's
        c.poly_pad(x0, x0 + pw, T_A, cx=cx, vertical=True)  # column
        pin = c.pin("A_T" if k == 1 else "A_F", px * xp, 5 * yp, vertical=True)
        c.m1(pin.x0, T_A - e, pin.x1, pin.y1)            # pin width down to the contact: M1.d 0.0956 um2

    # -- ISO: pad on its PMOS column below the band, the pin left of it ---------------------------------------
    ci = XP[3] + L // 2
    c.poly_pad(ci - a // 2 - cd, ci + a // 2 + cd, T_I, cx=ci)
    pin = c.pin("ISO", 4 * xp, 5 * yp)
    c.m1(pin.x0, pin.y0, ci + a // 2 + e, pin.y1)

    # -- ISOB: NMOS drain of ISO up to the join T_J with the PMOS drain; the line T_B to the poly contact on
    #    the right jog's pad (Metal1 endcaps vertical, M1.b from the nf drop) --------------------------------
    bn = ncont(XN[3] + L, N_ISL[1][1], 3, None, (780, 1120), xc=N_ISL[1][1] - cc - a // 2)
    bp = pcont(XP[3] + L, P_ISL[0][1], 3, None, (2530, 2870), xc=P_ISL[0][1] - cc - a // 2)
    c.m1(bn[0].x0, bn[0].y0 - e, bn[0].x1, T_J + W)
    c.m1(bp[0].x0, T_J, bn[0].x1, T_J + W)
    c.m1(bp[0].x0, T_J, bp[0].x1, bp[-1].y1 + e)
    cb = XP[4] + L - cd - a // 2                         # pad's right edge on the PMOS stub's: M1.b 0.185 from
    c.poly_pad(cb - a // 2 - cd, cb + a // 2 + cd, T_B, cx=cb, vertical=True)   # the nf drop
    c.m1(bn[0].x0, T_B, cb + a // 2, T_B + W)

    c.supply_labels()
    return c
