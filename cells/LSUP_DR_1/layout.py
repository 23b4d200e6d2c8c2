"""LSUP_DR_1 layout: dual-rail up-shifter, 1.2 V (VDD) to 3.3 V (VDDH), double height (7.56 um), 25 sites.

Schematic cells/LSUP_DR_1/LSUP_DR_1.cdl; template spec/template.toml [double]. Rail T is drawn in the lower
half-row (VSS rail at y = 0, VDD rail at y = 3.78), rail F is its mirror image about y = 3.78, so the cell
is symmetric about the VDD rail. Side by side, from x = 0, for the schematic's sizes now (pull-downs 3.6 um,
MNO 1.0 um, MPO 1.2 um as 2 x 0.6 um). Every number follows from the device constants below and the template:

    x um          0 .. 1.305   1.305 .. 3.105   3.105 .. 8.275 (3.3 V NWell)    8.275 .. 8.895   8.895 .. 12.00
    y 0.77-1.52   MNI          short thick-oxide NMOS (at most double.hvn_w_max 0.75 um), x 1.925 .. 8.225
    y 0.77-2.87                                                                  NW.d1 halo       tall MND 2.1 | MNO 1.0
    y 2.76-3.36   MPI (band)   PWell gap        MPLB | MPO x2 | MPL (x 3.725 .. 7.145), VDDH tap 7.355 .. 7.655
    y 3.56-4.00   VDD rail over all; VDD ntap only in the 1.2 V band (x 0 .. 1.065)

- 1.2 V section: the inverter MNI/MPI on the template's bands (nmos.y0, pmos.y1) in the 1.2 V NWell band
  (y 1.75 .. 5.81, x -0.24 .. 1.305: NW.c 0.31 past the PMOS), its gate column 0.13 um under the A pin's
  Metal1 (pin on x 0.48, y 1.68, room for a Via1); the output column M1.b 0.18 right of the pin.
- PWell gap 1.80 um (NW.b1) between the 1.2 V band and the 3.3 V NWell; the VDD rail crosses it with no tap.
- Thick-oxide NMOS from x = band + NW.d1 0.62; channels from double.hvn_y0 (ThickGateOx 0.43 from the
  outline + TGO.c 0.34). Under the 3.3 V NWell (NW.d1 0.62 below its edge at y 2.14) fingers are at most
  double.hvn_w_max: island 1 VSS | MNDB x5 (0.72) | xb, island 2 x | MND 0.75 | VSS | MND 0.75 | x, continued
  right of the NWell's NW.d1 halo (x 8.895) by tall fingers: MND 2.1 um and MNO 1.0 um, every Activ taller
  than 0.75 um at or right of the halo, the tall gate's node contacted wholly right of it (gap.end); LVS
  merges MND 0.75 + 0.75 + 2.1 = 3.6 um. The tall MND finger's contacts stop M1.b under the x line, so the
  top 0.81 um of its channel reaches its source and drain through Activ only. The row ends
  double.hvn_side 0.86 (a neighbour's NWell 0.24 past the side + NW.d1) from the right side.
- 3.3 V NWell: NW.c1 0.62 around the PMOS row (from double.hvp_y0 = 2.76) and NW.e1 0.62 around the VDDH
  tap, 3.725 um (at least double.nw33_side 2.04) from the right side, 2.14 um from the top and bottom
  outline (at least double.nw33_inset 0.39). One island: xb | MPLB (x) | VDDH | MPO (x) | Y | MPO (x) |
  VDDH | MPL (xb) | x; the VDDH ntap Act.b and pSD.d1 to the right, from y 2.76 to its mirror.
- ThickGateOx: one rectangle over the thick-oxide rows, TGO.a 0.27 left of the NMOS row and 0.43 um
  (double.tgo_inset) from the right side, top and bottom.
- Wiring between the rows: the NMOS drains go up, the VSS sources down to the rail. ab: Metal1 from the
  inverter's output to the left end of a GatPoly bar over the MNDB gates. A: the VSS-edge GatPoly wire
  (edgewire, 0.22 .. 0.35) from the inverter's gate to the MND gates. xb: Metal1 from the MNDB drains and
  the MPLB drain to a contact on a GatPoly jog from the MPL gate, left of the MND drains. x: Metal1 (the x
  line) from a contact on the MPLB/MPO gates' GatPoly bar (under the PMOS row) over the MND drains and the
  MPL drain to the MNO gate; every NMOS contact column stops M1.b under it. Y: the output's Metal1 line at
  3.18 (double.yline_y0, M1.e 0.22 under the VDD rail) over the PMOS row from the MPO drain to the MNO
  drain, the Y pin on its way down. VDDH: Via1 on the VDDH sources and the tap, a Metal2 branch over the
  PMOS row and a vertical Metal2 trunk over the tap joining both halves (PIN VDDH on Metal2 in the LEF).
  VSS: the two outer rails joined by a vertical Metal2 strap one site in from the right side, on a Via1 at
  each end, each on a Metal1 stub M1.b above its rail (part of PIN VSS in the LEF).
- Width: the NMOS row's end + double.hvn_side 0.86 (11.745 um) against the NWell's right edge +
  double.nw33_side 2.04 (10.315 um): 25 sites (12.00 um). A first floorplan with every thick-oxide NMOS in
  one row of short fingers under the well took 30 sites (14.40 um); the 19-site goal is out of reach with
  this well: 3.105 + 5.17 (PMOS row 3.42 + tap 0.51 + 2 x NW.c1) + 2.04 = 10.315 um against 9.12 um.
"""

import math

from clockless_bridge.layout import Cell, Label, LayoutError

NAME = "LSUP_DR_1"

# Devices of one rail as cells/LSUP_DR_1/LSUP_DR_1.cdl (w, l in um; ng its fingers). Change them with the
# schematic and the drawing re-flows. A finger wider than its row allows (double.hvn_w_max, double.hvp_w_max)
# is drawn as more parallel fingers of equal width, which LVS merges into the schematic's device.
W_NI, L_NI, NG_NI = 0.74, 0.13, 1       # MNI: 1.2 V inverter NMOS (thin oxide), complement of A
W_PI, L_PI, NG_PI = 1.12, 0.13, 1       # MPI: its PMOS
W_ND, L_ND, NG_ND = 3.6, 0.45, 4        # MND: pull-down of x, gate A (drawn as MND_SHORT + MND_TALL)
W_NDB, L_NDB, NG_NDB = 3.6, 0.45, 4     # MNDB: pull-down of xb, gate ab
W_PL, L_PL, NG_PL = 0.3, 0.4, 1         # MPL: load of x, gate xb
W_PLB, L_PLB, NG_PLB = 0.3, 0.4, 1      # MPLB: load of xb, gate x
W_NO, L_NO, NG_NO = 1.0, 0.45, 1        # MNO: VDDH output inverter NMOS, gate x, drain Y: one tall finger
W_PO, L_PO, NG_PO = 1.2, 0.4, 1         # MPO: its PMOS
# The second floorplan: MND as short fingers under the 3.3 V NWell (at most double.hvn_w_max) and one tall
# finger right of the NWell's NW.d1 halo; LVS merges them into the schematic's w.
MND_SHORT = (0.75, 0.75)
MND_TALL = 2.1


def nm(v_um: float) -> int:
    return round(v_um * 1000)


def fingers(w_um: float, ng: int, w_max: int, name: str, grid: int) -> tuple[int, int]:
    """(fingers, width of each in nm): ng, or more where w / ng exceeds w_max."""
    w = nm(w_um)
    n = max(ng, math.ceil(w / w_max))
    if w % n or (w // n) % grid:
        raise LayoutError(f"{NAME}: {name} w = {w_um} um in {n} fingers is off the {grid} nm grid")
    return n, w // n


class Row:
    """Thick-oxide devices along one diffusion row from x0, bottom-aligned at y0: islands of
    [node, gate, node, ..., node]; a node is a net, a gate (net, w, L, device). Positions only; draw()
    puts the Activ in the cell."""

    def __init__(self, t, x0: int, y0: int, islands: list[list], halo: int | None = None,
                 starts: dict | None = None, y_short: int | None = None):
        """halo: x at or right of which Activ taller than y_short may stand (NW.d1 right of the 3.3 V NWell);
        a gate item (net, w, L, device, xmin) starts at xmin or later, its left node widened; starts: island
        index -> least x of its left end."""
        self.t, self.y0, self.halo, self.y_short = t, y0, halo, y_short
        end, inner, brk = t.nm("gap.end"), t.nm("gap.contacted"), t.nm("Act.b")
        a, cf, cc, gd = t.nm("Cnt.a"), t.nm("Cnt.f"), t.nm("Cnt.c"), t.nm("Gat.d")
        self.gates, self.nodes, self.islands = [], [], []
        x = x0
        for k, isl in enumerate(islands):
            if k:
                x += brk
            if starts and k in starts:
                x = max(x, starts[k])
            xa = x
            first = len(self.nodes)
            for i, item in enumerate(isl):
                if i % 2 == 0:       # node
                    wd = end if i in (0, len(isl) - 1) else inner
                    self.nodes.append({"net": item, "x0": x, "x1": x + wd, "end": i in (0, len(isl) - 1),
                                       "left": None, "right": None})
                    x += wd
                else:
                    net, w, L, dev = item[:4]
                    if halo is not None and i > 1 and self.gates and w < self.gates[-1]["w"]:
                        # a node right of a taller gate: its contact column beside that gate, in its own
                        # range (Cnt.f + Cnt.a + Cnt.c + Gat.d wide)
                        x = max(x, self.nodes[-1]["x0"] + cf + a + cc + gd)
                    if len(item) > 4 and x < item[4]:
                        x = item[4]
                    self.nodes[-1]["x1"] = x
                    g = {"net": net, "x0": x, "x1": x + L, "w": w, "L": L, "dev": dev}
                    self.nodes[-1]["right"] = g
                    self.gates.append(g)
                    x += L
                if i % 2 == 0 and i > 0:
                    self.nodes[-1]["left"] = self.gates[-1]
            self.islands.append((xa, x, first, len(self.nodes)))
        self.x0, self.x1 = x0, x
        for n in self.nodes:
            lg, rg = n["left"], n["right"]
            ws = [g["w"] for g in (lg, rg) if g is not None]
            n["w"] = min(ws)
            n["wc"] = n["w"]                 # height of the Activ under the contact column
            if rg is None:      # right end: contact Cnt.f right of the gate
                n["xc"] = lg["x1"] + cf + a // 2
                n["wc"] = lg["w"]
            elif lg is None:     # left end
                n["xc"] = rg["x0"] - cf - a // 2
                n["wc"] = rg["w"]
            elif self.halo is None:
                n["xc"] = (n["x0"] + n["x1"]) // 2
            elif rg["w"] > lg["w"]:          # taller gate on the right: column beside it, in its own range
                n["xc"] = rg["x0"] - cf - a // 2
                n["wc"] = rg["w"]
                if n["xc"] - a // 2 - cc < self.tall_x0(n):
                    raise LayoutError(f"{NAME}: node {n['net']} at {n['x0']}: no contact fits its tall range")
            elif lg["w"] > rg["w"]:          # taller gate on the left
                n["xc"] = lg["x1"] + cf + a // 2
                n["wc"] = lg["w"]
            else:
                n["xc"] = (n["x0"] + n["x1"]) // 2
        for g in self.gates:
            if self.halo is not None and g["w"] > self.y_short and g["x0"] - t.nm("Act.c") < self.halo:
                raise LayoutError(f"{NAME}: gate {g['dev']} at {g['x0']} is taller than {self.y_short} nm "
                                  f"left of the halo {self.halo} nm (+ Act.c)")

    def tall_x0(self, n: dict) -> int:
        """Left edge of the tall own range of a node whose right gate is the taller."""
        gd = self.t.nm("Gat.d")
        x = n["x0"] + gd if n["left"] is not None else n["x0"]
        return max(x, self.halo) if self.halo is not None else x

    def top(self) -> int:
        return self.y0 + max(g["w"] for g in self.gates)

    def draw(self, c: Cell) -> None:
        y0 = self.y0
        gd = self.t.nm("Gat.d")
        for g in self.gates:
            c.box("Activ", g["x0"], y0, g["x1"], y0 + g["w"])
        for n in self.nodes:
            lg, rg = n["left"], n["right"]
            if lg is None:
                c.box("Activ", n["x0"], y0, n["x1"], y0 + rg["w"])
            elif rg is None:
                c.box("Activ", n["x0"], y0, n["x1"], y0 + lg["w"])
            elif self.halo is not None and rg["w"] > lg["w"]:
                # the taller right gate's range from the halo (NW.d1 from the 3.3 V NWell), Gat.d clear of
                # the left gate
                c.box("Activ", n["x0"], y0, n["x1"], y0 + lg["w"])
                c.box("Activ", self.tall_x0(n), y0, n["x1"], y0 + rg["w"])
            elif self.halo is not None and lg["w"] > rg["w"]:
                c.box("Activ", n["x0"], y0, n["x1"], y0 + rg["w"])
                c.box("Activ", n["x0"], y0, n["x1"] - gd, y0 + lg["w"])
            else:
                c.node_activ(n["x0"], n["x1"], (y0, y0 + lg["w"]), (y0, y0 + rg["w"]))

    def contacts(self, c: Cell, n: dict, y_max: int | None = None, rows=None) -> list:
        """Contacts of node n in the Activ under its column, below y_max (a contact's top)."""
        conts = c.contact_column(n["xc"], self.y0, self.y0 + n["wc"], rows)
        if y_max is not None:
            keep = [b for b in conts if b.y1 <= y_max]
            for b in conts:
                if b not in keep:
                    c.boxes.remove(b)
            conts = keep
        if not conts:
            raise LayoutError(f"{NAME}: no contact fits node {n['net']} at x {n['xc']}")
        return conts


def device_islands(start: str, devices: list[tuple]) -> list[list]:
    """Islands of one row from devices (gate, source, drain, fingers, w, L, name) in order: each finger
    alternates source and drain; a device that cannot continue from the last node starts a new island at
    its source."""
    islands = [[start]]
    for gate, src, drn, n, w, L, dev in devices:
        last = islands[-1][-1]
        if last not in (src, drn):
            islands.append([src])
            last = src
        for _ in range(n):
            nxt = drn if last == src else src
            islands[-1] += [(gate, w, L, dev), nxt]
            last = nxt
    return islands


def build(t):
    g = t.nm
    grid = g("grid")
    H, vdd_y = g("double.height"), g("double.vdd_y")
    a, cc, cf, cd, ce = g("Cnt.a"), g("Cnt.c"), g("Cnt.f"), g("Cnt.d"), g("Cnt.e")
    e, m1w, m1s = g("M1.c1"), g("M1.a"), g("M1.b")
    gc, gb, gd, ga = g("Gat.c"), g("Gat.b"), g("Gat.d"), g("Gat.a1")
    v1, v1c = g("V1.a"), g("V1.c")
    xp, yp = g("pin.x_pitch"), g("pin.y_pitch")
    site = g("row.site")

    for name, ng in (("MNI", NG_NI), ("MPI", NG_PI)):
        if ng != 1:
            raise LayoutError(f"{NAME}: {name} is drawn as one finger of the 1.2 V inverter, ng = {ng}")
    w_ni, w_pi, l_ni = nm(W_NI), nm(W_PI), nm(L_NI)
    if w_ni > g("nmos.w_max") or w_pi > g("pmos.w_max") or l_ni != nm(L_PI) or l_ni < g("Gat.a1"):
        raise LayoutError(f"{NAME}: the 1.2 V inverter {W_NI}/{W_PI} um, l {L_NI}/{L_PI} um is off the "
                          f"template's bands (nmos.w_max, pmos.w_max, Gat.a1)")
    wn_max, wp_max = g("double.hvn_w_max"), g("double.hvp_w_max")
    for dev, L, least in (("MND", L_ND, "double.l_hv_n"), ("MNDB", L_NDB, "double.l_hv_n"),
                          ("MNO", L_NO, "double.l_hv_n"), ("MPL", L_PL, "double.l_hv_p"),
                          ("MPLB", L_PLB, "double.l_hv_p"), ("MPO", L_PO, "double.l_hv_p")):
        if nm(L) < g(least):
            raise LayoutError(f"{NAME}: {dev} l = {L} um is under {least} ({g(least) / 1000} um)")
    n_nd, w_nd = fingers(W_ND, NG_ND, wn_max, "MND", grid)
    n_ndb, w_ndb = fingers(W_NDB, NG_NDB, wn_max, "MNDB", grid)
    n_no, w_no = fingers(W_NO, NG_NO, wn_max, "MNO", grid)
    n_pl, w_pl = fingers(W_PL, NG_PL, wp_max, "MPL", grid)
    n_plb, w_plb = fingers(W_PLB, NG_PLB, wp_max, "MPLB", grid)
    n_po, w_po = fingers(W_PO, NG_PO, wp_max, "MPO", grid)
    least_w = a + 2 * cc
    for dev, w in (("MND", w_nd), ("MNDB", w_ndb), ("MNO", w_no), ("MPL", w_pl), ("MPLB", w_plb), ("MPO", w_po)):
        if w < least_w:
            raise LayoutError(f"{NAME}: {dev} finger {w} nm holds no contact (Cnt.a + 2 Cnt.c = {least_w} nm)")

    # -- x plan of the 1.2 V section: A pin, inverter, band -------------------------------------------------
    ax, ay = xp, 4 * yp                              # A pin (Via1 centre)
    pin_hx = v1 // 2 + v1c                           # vertical pin: Metal1 half width in x
    out_c0 = ax + pin_hx + m1s                       # inverter output contact, M1.b right of the pin
    gx1 = out_c0 - cf
    gx0 = gx1 - l_ni
    sx0 = gx0 - g("gap.end")                         # source end of the inverter's Activ
    ox1 = out_c0 + a + cc                            # output end
    if sx0 < g("edge.pactiv"):
        raise LayoutError(f"{NAME}: the inverter's Activ starts {sx0} nm from the side, under edge.pactiv")
    x_band = ox1 + g("NW.c")                         # 1.2 V NWell band's right edge
    xs0 = x_band + g("NW.d1")                        # thick-oxide NMOS row

    # -- thick-oxide PMOS row and the 3.3 V NWell (as the first floorplan) ------------------------------------
    yp0 = g("double.hvp_y0")
    hn0 = g("double.hvn_y0")
    y_n1 = hn0 + wn_max                              # top of the short NMOS under the NWell (NW.d1 below it)
    px0 = max(x_band + g("NW.b1") + g("NW.c1"), xs0)
    prow = Row(t, px0, yp0, device_islands("xb", [
        ("x", "VDDH", "xb", n_plb, w_plb, nm(L_PLB), "MPLB"),
        ("x", "VDDH", "Y", n_po, w_po, nm(L_PO), "MPO"),
        ("xb", "VDDH", "x", n_pl, w_pl, nm(L_PL), "MPL")]))
    p_act1 = prow.x1
    psd_x0 = min(px0 - g("pSD.c"), prow.gates[0]["x0"] - g("pSD.i1"))
    psd_x1 = max(p_act1 + g("pSD.c"), prow.gates[-1]["x1"] + g("pSD.i1"))
    tap_x0 = max(p_act1 + g("Act.b"), psd_x1 + g("pSD.d1"))
    tap_x1 = tap_x0 + a + 2 * cc
    nw_x0 = px0 - g("NW.c1")
    nw_x1 = max(p_act1 + g("NW.c1"), tap_x1 + g("NW.e1"))
    nw_y0 = yp0 - g("NW.c1")
    if nw_y0 - y_n1 < g("NW.d1") or nw_y0 < g("double.nw33_inset"):
        raise LayoutError(f"{NAME}: 3.3 V NWell at y {nw_y0} nm: NW.d1 to the NMOS row or nw33_inset broken")
    halo = nw_x1 + g("NW.d1")                        # thick-oxide N+ Activ taller than y_n1 from here on

    # -- thick-oxide NMOS: short fingers (<= hvn_w_max) under the NWell, tall ones right of its halo ----------
    w_sh = [nm(v) for v in MND_SHORT]
    w_nt, w_not = nm(MND_TALL), nm(W_NO)
    if sum(w_sh) + w_nt != nm(W_ND) or max(w_sh) > wn_max or n_no != 1 and w_not != nm(W_NO):
        raise LayoutError(f"{NAME}: MND split {MND_SHORT} + {MND_TALL} um is not w = {W_ND} um in short fingers")
    L_n = nm(L_ND)
    isl1 = ["VSS"]
    for k in range(n_ndb):
        isl1 += [("ab", w_ndb, nm(L_NDB), "MNDB"), "xb" if k % 2 == 0 else "VSS"]
    if isl1[-1] != "xb":
        raise LayoutError(f"{NAME}: MNDB in {n_ndb} fingers ends on VSS; the plan wants an odd count")
    tall_x = halo + g("gap.end")                     # a tall gate: its contacted node wholly right of the halo
    isl2 = ["x"]
    nxt = "VSS"
    for w in w_sh:
        isl2 += [("A", w, L_n, "MND"), nxt]
        nxt = "x" if nxt == "VSS" else "VSS"
    if isl2[-1] != "x":
        raise LayoutError(f"{NAME}: the short MND fingers must end on x")
    isl2 += [("A", w_nt, L_n, "MND", tall_x), "VSS", ("x", w_not, nm(L_NO), "MNO"), "Y"]
    # island 2 starts right of the xb jog's contact (Metal1 M1.b clear of its first x drain)
    last_ndb_x1 = xs0 + g("gap.end") + n_ndb * nm(L_NDB) + (n_ndb - 1) * g("gap.contacted")
    x_j = last_ndb_x1 + gb + a // 2 + cd
    start2 = x_j + a // 2 + e + m1s + a // 2 - (g("gap.end") - cf - a // 2)
    nrow = Row(t, xs0, hn0, [isl1, isl2], halo=halo, starts={1: start2}, y_short=wn_max)
    for q in nrow.gates:
        if q["w"] > wn_max and q["x0"] < halo:
            raise LayoutError(f"{NAME}: tall gate {q['dev']} left of the halo")

    need = max(nrow.x1 + g("double.hvn_side"), nw_x1 + g("double.nw33_side"))
    sites = -(-need // site)
    c = Cell(NAME, t, sites, rows=2)
    W = c.width

    # -- frame of the lower half: VSS rail, its tap, outline pieces mirrored later -----------------------------
    half_r = g("rail.width") // 2
    c.box("Metal1", 0, -half_r, W, half_r)
    c.box("Metal1.pin", 0, -half_r, W, half_r)
    c.labels.append(Label("Metal1.text", "VSS", W // 2, 0))
    c.box("Activ", 0, g("ptap.y0"), W, g("ptap.y1"))
    c.box("pSD", -g("ptap.psd_x_ext"), g("ptap.psd_y0"), W + g("ptap.psd_x_ext"), g("ptap.psd_y1"))
    x = g("tapcont.x0")
    while x + a // 2 <= W:
        c.contact(x, -a // 2)
        x += g("tapcont.pitch")
    # 1.2 V band and the PMOS pSD of the 1.2 V section, as a kit row; mirrored about the VDD rail
    c.box("NWell", -g("nwell.x_ext"), g("double.nw12_y0"), x_band, vdd_y)
    c.box("pSD", -g("psd.x_ext"), g("psd.y0"), ox1 + g("pSD.c"), g("psd.y1"))
    if gx1 + g("pSD.i") > ox1 + g("pSD.c"):
        raise LayoutError(f"{NAME}: the 1.2 V PMOS gate is not pSD.i inside the pSD")
    # 3.3 V NWell, PMOS pSD, ThickGateOx (halves; the mirror completes them)
    c.box("NWell", nw_x0, nw_y0, nw_x1, vdd_y)
    c.box("pSD", psd_x0, yp0 - g("pSD.i1"), psd_x1, vdd_y)
    tgo_x0 = xs0 - g("TGO.a")
    if tgo_x0 < max(ox1 + g("TGO.b"), gx1 + g("TGO.d")):
        raise LayoutError(f"{NAME}: ThickGateOx at x {tgo_x0} nm is nearer the 1.2 V inverter than TGO.b/TGO.d")
    if nrow.gates[0]["x0"] - g("TGO.c") < tgo_x0:
        raise LayoutError(f"{NAME}: ThickGateOx does not cover the first gate by TGO.c")
    c.box("ThickGateOx", tgo_x0, g("double.tgo_inset"), W - g("double.tgo_inset"), vdd_y)

    # -- the 1.2 V inverter -----------------------------------------------------------------------------------
    n0, n1 = g("nmos.y0"), g("nmos.y0") + w_ni
    p1, p0 = g("pmos.y1"), g("pmos.y1") - w_pi
    c.box("Activ", sx0, n0, ox1, n1)
    c.box("Activ", sx0, p0, ox1, p1)
    ev0 = g("edgewire.vss_y0")
    c.box("GatPoly", gx0, ev0, gx1, p1 + gc)
    sxc, oxc = sx0 + cc + a // 2, out_c0 + a // 2
    vss_m1 = c.m1_over(c.contact_column(sxc, n0, n1), y0=0)        # VSS
    c.m1_over(c.contact_column(sxc, p0, p1), y1=vdd_y)             # VDD
    on = c.contact_column(oxc, n0, n1)
    op = c.contact_column(oxc, p0, p1)
    c.m1(out_c0, on[0].y0 - e, out_c0 + a, op[-1].y1 + e)          # ab: output column
    # A: poly pad under the pin, on the gate column; the pin's Metal1 reaches down for M1.d
    c.box("GatPoly", ax - a // 2 - cd, ay - a // 2 - cd, max(ax + a // 2 + cd, gx0), ay + a // 2 + cd)
    c.box("Cont", ax - a // 2, ay - a // 2, ax + a // 2, ay + a // 2)
    pin_a = c.pin("A_T", ax, ay, vertical=True)
    c.m1(pin_a.x0, vss_m1.y1 + m1s, pin_a.x1, pin_a.y1)
    if ay - a // 2 - n1 < ce:
        raise LayoutError(f"{NAME}: A's poly contact is nearer the inverter's NMOS than Cnt.e")

    # -- thick-oxide rows: Activ, gate columns ----------------------------------------------------------------
    nrow.draw(c)
    prow.draw(c)
    hn0 = g("double.hvn_y0")
    c1 = y_n1 + ce                                   # ab contact on its bar, Metal1 line from the inverter
    y_jw0 = y_n1 + gc + gb                           # GatPoly jog of the MPL gate: Gat.b over the short end caps
    c2 = y_jw0 + cd                                  # xb: Metal1 line, the jog's contact
    c3 = c2 + a + m1s                                # x: Metal1 line and its contacts
    y_line = g("double.yline_y0")                    # Y: Metal1 line over the PMOS row
    if c3 + a > yp0 - ce or c3 + a + cd > yp0 - gd:
        raise LayoutError(f"{NAME}: the x contacts at y {c3} nm come nearer the PMOS row than Cnt.e")
    ngates = {dev: [q for q in nrow.gates if q["dev"] == dev] for dev in ("MNDB", "MND", "MNO")}
    pgates = {dev: [q for q in prow.gates if q["dev"] == dev] for dev in ("MPLB", "MPO", "MPL")}
    # ab: GatPoly bar over the MNDB gates from the row's left end, contact on it over the first (VSS) node
    ab_c = nrow.nodes[0]["xc"]
    bar_x1 = ngates["MNDB"][-1]["x1"]
    c.box("GatPoly", ab_c - a // 2 - cd, c1 - cd, bar_x1, c1 + a + cd)
    for q in ngates["MNDB"]:
        c.box("GatPoly", q["x0"], hn0 - gc, q["x1"], c1 + a + cd)
    c.contact(ab_c, c1)
    c.m1(out_c0, c1, ab_c + a // 2 + e, c1 + m1w)
    # A: the VSS-edge GatPoly wire from the inverter's gate to the MND gates
    c.edge_wire("vss", gx0, ngates["MND"][-1]["x1"])
    for q in ngates["MND"]:
        c.box("GatPoly", q["x0"], ev0, q["x1"], hn0 + q["w"] + gc)
    # MNO: gate columns up to the x contact level, joined there; contact on the first
    mno = ngates["MNO"]
    c.box("GatPoly", mno[0]["x0"], c3 - cd, mno[-1]["x1"], c3 + a + cd)
    for q in mno:
        c.box("GatPoly", q["x0"], hn0 - gc, q["x1"], c3 + a + cd)
    mno_c = (mno[0]["x0"] + mno[0]["x1"]) // 2
    c.contact(mno_c, c3)
    # PMOS gates MPLB, MPO (x): a GatPoly bar under the PMOS row; contact on the first gate's pad at c3
    xg = pgates["MPLB"] + pgates["MPO"]
    for q in xg:
        c.box("GatPoly", q["x0"], yp0 - gd - ga, q["x1"], yp0 + q["w"] + gc)
    c.box("GatPoly", xg[0]["x0"], yp0 - gd - ga, xg[-1]["x1"], yp0 - gd)
    xpad_c = (xg[0]["x0"] + xg[0]["x1"]) // 2
    c.box("GatPoly", min(xg[0]["x0"], xpad_c - a // 2 - cd), c3 - cd, max(xg[0]["x1"], xpad_c + a // 2 + cd),
          yp0 - gd)
    c.contact(xpad_c, c3)
    # MPL (xb): columns down to a GatPoly jog whose contact lies Gat.b right of the ab bar
    mpl = pgates["MPL"]
    x_j = bar_x1 + gb + a // 2 + cd
    xn_nodes = [n for n in nrow.nodes if n["net"] == "x"]
    if x_j + a // 2 + e + m1s > xn_nodes[0]["xc"] - a // 2:
        raise LayoutError(f"{NAME}: the xb contact at x {x_j} nm does not fit left of the first MND drain")
    if x_j - a // 2 - cd - gb < xpad_c + a // 2 + cd and x_j + a // 2 + cd + gb > xpad_c - a // 2 - cd:
        raise LayoutError(f"{NAME}: the xb and x GatPoly pads come nearer than Gat.b")
    if mpl[-1]["x1"] > mno[0]["x0"] - gb and mpl[0]["x0"] < mno[-1]["x1"] + gb:
        raise LayoutError(f"{NAME}: the MPL jog would cross the MNO gate column")
    for q in mpl:
        c.box("GatPoly", q["x0"], y_jw0, q["x1"], yp0 + q["w"] + gc)
    c.box("GatPoly", x_j - a // 2 - cd, y_jw0, mpl[-1]["x1"], y_jw0 + ga)
    c.box("GatPoly", x_j - a // 2 - cd, y_jw0, x_j + a // 2 + cd, y_jw0 + a + 2 * cd)
    c.contact(x_j, c2)

    # -- Metal1 on the NMOS row: VSS down, xb / x / Y up to their lines ----------------------------------------
    n_lvl = {"xb": c2 + a, "x": c3 + a, "Y": y_line + m1w}
    for n in nrow.nodes:
        # a tall node's column stops M1.b (and the endcap) under the x line that passes over it
        conts = nrow.contacts(c, n, y_max=c3 - m1s - e)
        if n["net"] == "VSS":
            c.m1_over(conts, y0=0)
        else:
            c.m1(n["xc"] - a // 2, conts[0].y0 - e, n["xc"] + a // 2, n_lvl[n["net"]])
    # -- Metal1 on the PMOS row: xb, x down to their lines, Y up to its line, VDDH to Via1 ----------------------
    vias = []
    ct = yp0 + cc + a                                # top of a PMOS row-0 contact
    for n in prow.nodes:
        xc = n["xc"]
        if n["net"] == "Y":
            conts = prow.contacts(c, n, y_max=y_line + m1w)
            c.m1(xc - a // 2, conts[0].y0 - e, xc + a // 2, y_line + m1w)
            continue
        conts = prow.contacts(c, n, rows=(0,))
        if n["net"] == "VDDH":
            vias.append(xc)
        elif n["net"] in ("xb", "x"):
            lo = c2 if n["net"] == "xb" else c3
            c.m1(xc - a // 2 - e, ct - a, xc + a // 2 + e, ct)
            c.m1(xc - a // 2, lo, xc + a // 2, ct)
    xb_n = [n["xc"] for n in nrow.nodes if n["net"] == "xb"] + [n["xc"] for n in prow.nodes if n["net"] == "xb"]
    x_n = [n["xc"] for n in nrow.nodes + prow.nodes if n["net"] == "x"]
    y_n = [n["xc"] for n in nrow.nodes + prow.nodes if n["net"] == "Y"]
    if max(n["xc"] for n in prow.nodes if n["net"] == "xb") + a // 2 + m1s > xpad_c - a // 2 - e:
        raise LayoutError(f"{NAME}: an MPLB drain comes nearer the x contact than M1.b")
    c.m1(min(xb_n) - a // 2, c2, x_j + a // 2 + e, c2 + a)                   # xb line
    c.m1(xpad_c - a // 2 - e, c3, max(x_n + [mno_c]) + a // 2 + e, c3 + a)    # x line
    c.m1(min(y_n) - a // 2, y_line, max(y_n) + a // 2, y_line + m1w)         # Y line
    y_nmos = [n["xc"] for n in nrow.nodes if n["net"] == "Y"]
    if min(y_nmos) - a // 2 - m1s < mno_c + a // 2 + e:
        raise LayoutError(f"{NAME}: the Y drain comes nearer the MNO gate contact than M1.b")

    # -- VDDH: the tap, Via1 on every VDDH source and on the tap, Metal2 branch and trunk ---------------------
    c.box("Activ", tap_x0, yp0, tap_x1, vdd_y)
    tap_c = (tap_x0 + tap_x1) // 2
    c.contact(tap_c, yp0 + cc)
    vias.append(tap_c)
    # Metal1 under each Via1: V1.c above and below, wide enough for M1.d (um2 written as um)
    ph = v1 + 2 * v1c
    pw = -(-g("M1.d") * 1000 // ph)
    pw = max(-(-pw // (2 * grid)) * 2 * grid, v1 + 2 * g("V1.c1"))
    for xc in vias:
        lo = xc - pw // 2 if xc != tap_c else xc - v1 // 2 - g("V1.c1")      # the tap's reaches right
        c.m1(lo, ct - v1 - v1c, lo + pw, ct + v1c)
        c.box("Via1", xc - v1 // 2, ct - v1, xc + v1 // 2, ct)
    m2w = max(g("double.vddh_width"), v1 + 2 * g("Mn.c"))
    m2 = [(min(vias) - v1 // 2 - g("Mn.c1"), ct - v1 - g("Mn.c"), max(vias) + v1 // 2 + g("Mn.c1"), ct + g("Mn.c")),
          (tap_c - m2w // 2, ct - v1 - g("Mn.c"), tap_c + m2w // 2, vdd_y)]
    for b in m2:
        c.box("Metal2", *b)
        c.box("Metal2.pin", *b)

    # -- Y pin hanging from the output's line right of the PMOS row, on a Metal2 x track: on the drain's
    #    Metal1 or M1.b clear of it, M1.b clear of the VDDH tap's Metal1 ----------------------------------------
    y_dn = max(y_nmos)
    hx = v1 // 2 + v1c
    py = ((y_line + m1w - (v1 // 2 + g("V1.c1"))) // yp) * yp
    if py - v1 // 2 - g("V1.c1") < c3 + a + m1s:
        raise LayoutError(f"{NAME}: the Y pin at y {py} nm comes nearer the x line than M1.b")
    right_pad = max(b.x1 for b in c.on("Metal1") if b.y0 < py + v1 // 2 + g("V1.c1") and b.y1 > ct - a
                    and b.x1 < y_dn - a // 2)
    px = None
    for k in range((y_dn + hx + a // 2) // xp, 0, -1):
        x = k * xp
        if (abs(x - y_dn) <= hx + a // 2 or x + hx + m1s <= y_dn - a // 2) and x - hx - m1s >= right_pad:
            px = x
            break
    if px is None:
        raise LayoutError(f"{NAME}: no Metal2 x track for the Y pin between the PMOS row and the Y drain")
    pin_y = c.pin("Y_T", px, py, vertical=True)
    c.m1(pin_y.x0, pin_y.y0, pin_y.x1, y_line + m1w)

    # -- VSS: the two outer rails joined inside the cell by a vertical Metal2 strap, one site in from the right
    #    side (the VDD rail lies between them on Metal1). Without it the extracted rail F reached the VSS port
    #    only through 5.6 kOhm of the substrate path, and its delays read 0.90 and 0.98 ns against rail T's
    #    0.36 and 0.58 ns (tt, 96.6 ps, 23.4 fF). A Metal1 stub up from the rail carries the Via1 M1.b above
    #    the rail's edge, so that a shifter stacked on this one keeps V1.b and Mn.b to its own (a Via1 on the
    #    rail stood 0.04 um from the stacked cell's, in signoff's abutment rows); the strap Mn.a wide from Mn.c1
    #    under the Via1 up to the VDD rail; the mirror completes it. Its centre at least metal2.pin_clear from
    #    the Y pin's Metal1, so a router's Metal2 there keeps Mn.b -------------------------------------------------
    sx = W - xp
    sw = max(g("Mn.a"), v1 + 2 * g("Mn.c"))
    if sx - pin_y.x1 < g("metal2.pin_clear"):
        raise LayoutError(f"{NAME}: the VSS strap at x {sx} nm is nearer the Y pin than metal2.pin_clear")
    vy0 = half_r + m1s
    c.box("Via1", sx - v1 // 2, vy0, sx + v1 // 2, vy0 + v1)
    c.m1(sx - v1 // 2 - v1c, 0, sx + v1 // 2 + v1c, vy0 + v1 + g("V1.c1"))
    c.box("Metal2", sx - sw // 2, vy0 - g("Mn.c1"), sx + sw // 2, vdd_y)
    c.box("Metal2.pin", sx - sw // 2, vy0 - g("Mn.c1"), sx + sw // 2, vdd_y)

    # -- rail F: the mirror image; then the parts across the middle ---------------------------------------------
    c.mirror_y({"A_T": "A_F", "Y_T": "Y_F"})
    c.labels.append(Label("Metal2.text", "VSS", sx, vdd_y))
    c.box("Metal1", 0, vdd_y - half_r, W, vdd_y + half_r)
    c.box("Metal1.pin", 0, vdd_y - half_r, W, vdd_y + half_r)
    c.labels.append(Label("Metal1.text", "VDD", W // 2, vdd_y))
    nt_x1 = x_band - g("NW.e")
    c.box("Activ", 0, g("ntap.y0"), nt_x1, g("ntap.y1"))
    x = g("tapcont.x0")
    while x + a // 2 + cc <= nt_x1:
        c.contact(x, (g("ntap.y0") + g("ntap.y1")) // 2 - a // 2)
        x += g("tapcont.pitch")
    c.labels.append(Label("Metal2.text", "VDDH", tap_c, vdd_y))
    c.box("prBoundary", 0, 0, W, H)
    return c
