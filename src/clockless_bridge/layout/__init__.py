"""Layout primitives on the cell template.

Geometry is held in integer nanometres as named boxes on the kit's layers (Activ, GatPoly, Cont, Metal1,
pSD, NWell, ThickGateOx, prBoundary ...); every number comes from spec/template.toml through
clockless_bridge.template. `Cell.write_gds` hands the boxes to gdsfactory with ihp-gdsfactory's layer map.

Primitives:
    Cell.frame()           rails, tap strips, NWell, pSD and prBoundary of a single-height cell
    Cell.contact_column()  a column of contacts on Activ
    Stack                  NMOS and PMOS diffusion strips that share their gate columns
    Cell.poly_pad(), Cell.poly_bridge(), Cell.pin()   channel pieces: a contacted poly pad, a poly bridge
                           between two columns, a pin with room for a Via1 at a Metal2 x track
The kit's wiring ways beyond one strip a band (architecture section 4; spec/template.toml [edgewire],
[metal2]):
    Cell.node_activ()      a node between two gates whose channels lie at their own heights
    Cell.node_contact()    a contact on part of a node, Metal1 free to pass over the rest
    Cell.edge_wire()       a GatPoly wire along the VSS or VDD edge, with the channels it passes checked
    Cell.metal2_jumper()   the last way: one vertical Metal2 wire with a Via1 at each end
A double-height cell (rows = 2, spec/template.toml [double]) draws one half-row and adds its mirror:
    Cell.mirror_y()        the mirror image of the boxes and labels about the middle, nets renamed
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from clockless_bridge.template import Template

LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD", "NWell", "ThickGateOx",
          "prBoundary", "Via1", "Metal2", "Metal2.pin", "Metal2.text")


class LayoutError(Exception):
    """A primitive was asked for something the template does not allow."""


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self) -> None:
        if self.layer not in LAYERS:
            raise LayoutError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty box on {self.layer}: {self}")

    @property
    def w(self) -> int:
        return self.x1 - self.x0

    @property
    def h(self) -> int:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class Gate:
    """One transistor of a strip: the net on its gate, its width (nm) and the term it serves (for the CDL)."""
    net: str
    w: int
    term: str = ""


@dataclass(frozen=True)
class Node:
    """A diffusion node between gates. contacted: a contact column (and so Metal1) here, in the middle of
    the gap. gap: the distance between the two gates' poly edges, default gap.contacted or gap.plain.
    rows: keep only these contact rows (counted from the bottom of the narrower band)."""
    net: str
    contacted: bool = True
    gap: int | None = None
    rows: tuple[int, ...] | None = None


@dataclass
class Cell:
    name: str
    t: Template
    sites: int
    boxes: list[Box] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    jumpers: list[Box] = field(default_factory=list)
    rows: int = 1

    @property
    def width(self) -> int:
        return self.sites * self.t.nm("row.site")

    @property
    def height(self) -> int:
        """One row (row.height), or double.height for a double-height cell (rows = 2)."""
        if self.rows == 1:
            return self.t.nm("row.height")
        if self.rows == 2:
            return self.t.nm("double.height")
        raise LayoutError(f"{self.name}: {self.rows} rows; a cell is one row or double height")

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
        b = Box(layer, int(x0), int(y0), int(x1), int(y1))
        grid = self.t.nm("grid")
        if any(v % grid for v in (b.x0, b.y0, b.x1, b.y1)):
            raise LayoutError(f"{self.name}: box off the {grid} nm grid: {b}")
        self.boxes.append(b)
        return b

    def on(self, layer: str) -> list[Box]:
        return [b for b in self.boxes if b.layer == layer]

    # -- the frame of a single-height cell -------------------------------------------------------------
    def rail(self, y: int) -> Box:
        """A Metal1 rail of the template's width centred on y, over the full cell width."""
        half = self.t.nm("rail.width") // 2
        return self.box("Metal1", 0, y - half, self.width, y + half)

    def tap_strip(self, kind: str) -> list[Box]:
        """The VSS tap (kind 'p': P+ Activ in pSD) or the VDD tap (kind 'n'), contacted once a site."""
        t = self.t
        if kind == "p":
            y0, y1 = t.nm("ptap.y0"), t.nm("ptap.y1")
            ext = t.nm("ptap.psd_x_ext")
            out = [self.box("Activ", 0, y0, self.width, y1),
                   self.box("pSD", -ext, t.nm("ptap.psd_y0"), self.width + ext, t.nm("ptap.psd_y1"))]
        elif kind == "n":
            y0, y1 = t.nm("ntap.y0"), t.nm("ntap.y1")
            out = [self.box("Activ", 0, y0, self.width, y1)]
        else:
            raise LayoutError(f"tap kind {kind!r}: 'p' or 'n'")
        c = t.nm("Cnt.a")
        ym = (y0 + y1) // 2
        x = t.nm("tapcont.x0")
        while x + c // 2 <= self.width:
            out.append(self.box("Cont", x - c // 2, ym - c // 2, x + c // 2, ym + c // 2))
            x += t.nm("tapcont.pitch")
        return out

    def frame(self) -> None:
        """Rails, taps, NWell, pSD and the outline: the kit's edges, so that the cell abuts kit cells."""
        t = self.t
        self.rail(t.nm("rail.vss_y"))
        self.rail(t.nm("rail.vdd_y"))
        self.tap_strip("p")
        self.tap_strip("n")
        nx = t.nm("nwell.x_ext")
        self.box("NWell", -nx, t.nm("nwell.y0"), self.width + nx, t.nm("nwell.y1"))
        px = t.nm("psd.x_ext")
        self.box("pSD", -px, t.nm("psd.y0"), self.width + px, t.nm("psd.y1"))
        self.box("prBoundary", 0, 0, self.width, self.height)

    # -- contacts and Metal1 -----------------------------------------------------------------------------
    def contact_column(self, xc: int, y0: int, y1: int, rows: tuple[int, ...] | None = None) -> list[Box]:
        """Contacts centred on x = xc inside the Activ span [y0, y1], Cnt.c from its ends, at the contact
        pitch, counted from y0. Returns the contacts; at least one must fit."""
        t = self.t
        c, enc, pitch = t.nm("Cnt.a"), t.nm("Cnt.c"), t.nm("gap.contact_pitch")
        out, y, k = [], y0 + enc, 0
        while y + c <= y1 - enc:
            if rows is None or k in rows:
                out.append(self.box("Cont", xc - c // 2, y, xc + c // 2, y + c))
            y += pitch
            k += 1
        if not out:
            raise LayoutError(f"{self.name}: no contact fits in Activ {y0}..{y1} at x {xc}")
        return out

    def m1(self, x0: int, y0: int, x1: int, y1: int) -> Box:
        return self.box("Metal1", min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def m1_over(self, conts: list[Box], y0: int | None = None, y1: int | None = None) -> Box:
        """Metal1 over a column of contacts, the endcap M1.c1 at the column's ends, stretched to y0/y1."""
        e = self.t.nm("M1.c1")
        lo = min(b.y0 for b in conts) - e
        hi = max(b.y1 for b in conts) + e
        return self.m1(conts[0].x0, min(lo, y0) if y0 is not None else lo,
                       conts[0].x1, max(hi, y1) if y1 is not None else hi)

    # -- channel pieces ------------------------------------------------------------------------------------
    def track(self, name: str | int) -> tuple[int, int]:
        """The y span of channel track t1 or t2, or of a contact row whose lower edge is at y = name (nm);
        a cell that places a contact off the tracks says why its Cnt.e and Gat.d to the bands hold."""
        y0 = name if isinstance(name, int) else self.t.nm(f"channel.{name}")
        return y0, y0 + self.t.nm("M1.a")

    def poly_pad(self, x0: int, x1: int, track: str | int, cx: int | None = None, vertical: bool = False) -> Box:
        """A poly pad [x0, x1] around a contact on a channel track (or at a y of its own, see track());
        Metal1 with horizontal endcaps (or vertical ones). Returns the Metal1 over the contact."""
        t = self.t
        c, enc, e = t.nm("Cnt.a"), t.nm("Cnt.d"), t.nm("M1.c1")
        ty0, ty1 = self.track(track)
        cx = (x0 + x1) // 2 if cx is None else cx
        if cx - c // 2 - enc < x0 or cx + c // 2 + enc > x1:
            raise LayoutError(f"{self.name}: pad {x0}..{x1} does not enclose a contact at {cx} by Cnt.d")
        self.box("GatPoly", x0, ty0 - enc, x1, ty1 + enc)
        self.box("Cont", cx - c // 2, ty0, cx + c // 2, ty1)
        if vertical:
            return self.m1(cx - c // 2, ty0 - e, cx + c // 2, ty1 + e)
        return self.m1(cx - c // 2 - e, ty0, cx + c // 2 + e, ty1)

    def poly_bridge(self, left: "Column", right: "Column", track: str | int, cx: int | None = None) -> Box:
        """Join two gate columns with poly across the node between them, contacted on a track (in the
        middle, or at cx anywhere the bridge encloses the contact by Cnt.d)."""
        return self.poly_pad(left.x0, right.x1, track, cx=(left.x1 + right.x0) // 2 if cx is None else cx)

    def pin(self, net: str, x: int, y: int, vertical: bool = False) -> Box:
        """Metal1 with room for a Via1 centred on (x, y), endcaps V1.c1 horizontal (or vertical), V1.c on the
        other sides; the Metal1.pin shape and the Metal1.text label of the net go on it. A pin keeps
        metal2.pin_clear in x from the centre of any Metal2 jumper."""
        t = self.t
        if x % t.nm("pin.x_pitch") or y % t.nm("pin.y_pitch"):
            raise LayoutError(f"{self.name}: pin {net} at ({x}, {y}) is off the Metal2 x / Metal1 y tracks")
        h = t.nm("pin.via") // 2
        ec, e = t.nm("V1.c1"), t.nm("V1.c")
        dx, dy = (h + e, h + ec) if vertical else (h + ec, h + e)
        for j in self.jumpers:
            self._pin_clear(x - dx, x + dx, j)
        b = self.m1(x - dx, y - dy, x + dx, y + dy)
        self.box("Metal1.pin", b.x0, b.y0, b.x1, b.y1)
        self.labels.append(Label("Metal1.text", net, x, y))
        return b

    # -- the kit's wiring ways beyond one strip a band ---------------------------------------------------
    def contact(self, xc: int, y0: int) -> Box:
        """A contact Cnt.a square, centred on x = xc, from y = y0."""
        a = self.t.nm("Cnt.a")
        return self.box("Cont", xc - a // 2, y0, xc + a // 2, y0 + a)

    def node_activ(self, xl: int, xr: int, left: tuple[int, int], right: tuple[int, int]) -> None:
        """Activ of a node between a gate ending at x = xl and one starting at x = xr whose channels span
        the y ranges left and right (islands at their own heights): the common range touches both gates;
        each channel's own range reaches its gate and stops Gat.d short of the other gate's poly."""
        gd = self.t.nm("Gat.d")
        lo, hi = max(left[0], right[0]), min(left[1], right[1])
        if hi <= lo:
            raise LayoutError(f"{self.name}: node {xl}..{xr}: channels {left} and {right} share no y range")
        if xr - xl - 2 * gd < self.t.nm("Act.a"):
            raise LayoutError(f"{self.name}: node {xl}..{xr}: where both channels' ranges overlap it is less "
                              f"than Act.a wide")
        self.box("Activ", xl, lo, xr, hi)
        if tuple(left) != (lo, hi):
            self.box("Activ", xl, left[0], xr - gd, left[1])
        if tuple(right) != (lo, hi):
            self.box("Activ", xl + gd, right[0], xr, right[1])

    def node_contact(self, xl: int, xr: int, left: tuple[int, int] | None, right: tuple[int, int] | None,
                     y0: int, xc: int | None = None) -> Box:
        """A contact on part of a node drawn by node_activ (or at a strip's end: left or right None), at
        y = y0, centred on xc (default the node's middle). It keeps Cnt.f from each gate and lies, Cnt.c
        inside, in the common range or in one channel's own range clear of the other gate; the rest of
        the node is free for Metal1 passing over."""
        t = self.t
        a, cf, cc, gd = t.nm("Cnt.a"), t.nm("Cnt.f"), t.nm("Cnt.c"), t.nm("Gat.d")
        xc = (xl + xr) // 2 if xc is None else xc
        x0, x1, y1 = xc - a // 2, xc + a // 2, y0 + a
        if (left is not None and x0 < xl + cf) or (right is not None and x1 > xr - cf):
            raise LayoutError(f"{self.name}: contact {x0}..{x1} in node {xl}..{xr} is nearer a gate than Cnt.f")
        if (left is None and x0 < xl + cc) or (right is None and x1 > xr - cc):
            raise LayoutError(f"{self.name}: contact {x0}..{x1} is not Cnt.c inside the strip's end {xl}..{xr}")
        ranges = [r for r in (left, right) if r is not None]
        lo, hi = max(r[0] for r in ranges), min(r[1] for r in ranges)
        ok = lo + cc <= y0 and y1 <= hi - cc
        if left is not None and right is not None:
            ok = ok or (left[0] + cc <= y0 and y1 <= left[1] - cc and x1 <= xr - gd - cc)
            ok = ok or (right[0] + cc <= y0 and y1 <= right[1] - cc and x0 >= xl + gd + cc)
        if not ok:
            raise LayoutError(f"{self.name}: contact at y {y0}..{y1} in node {xl}..{xr} is not Cnt.c inside "
                              f"the Activ of channels {left} and {right}")
        return self.contact(xc, y0)

    def edge_wire(self, side: str, x0: int, x1: int, passed: list[tuple[int, int]] = ()) -> Box:
        """A GatPoly wire along the VSS ('vss') or VDD ('vdd') edge from x0 to x1, at the template's y
        (design review DR16). passed: the channels (y0, y1) of gates of other nets whose columns lie over
        it; each must start at edgewire.pass_n_y0 or higher (VSS edge) or end at edgewire.pass_p_y1 or
        lower (VDD edge), no wider than the template's passing width."""
        t = self.t
        if side not in ("vss", "vdd"):
            raise LayoutError(f"edge wire side {side!r}: 'vss' or 'vdd'")
        for y0, y1 in passed:
            if side == "vss" and (y0 < t.nm("edgewire.pass_n_y0") or y1 - y0 > t.nm("edgewire.pass_n_w_max")):
                raise LayoutError(f"{self.name}: NMOS {y0}..{y1} under the VSS-edge wire: it must start at "
                                  f"{t.nm('edgewire.pass_n_y0')} nm or higher, at most "
                                  f"{t.nm('edgewire.pass_n_w_max')} nm wide")
            if side == "vdd" and (y1 > t.nm("edgewire.pass_p_y1") or y1 - y0 > t.nm("edgewire.pass_p_w_max")):
                raise LayoutError(f"{self.name}: PMOS {y0}..{y1} under the VDD-edge wire: it must end at "
                                  f"{t.nm('edgewire.pass_p_y1')} nm or lower, at most "
                                  f"{t.nm('edgewire.pass_p_w_max')} nm wide")
        return self.box("GatPoly", x0, t.nm(f"edgewire.{side}_y0"), x1, t.nm(f"edgewire.{side}_y1"))

    def metal2_jumper(self, xc: int, v0: int, v1: int) -> Box:
        """The last way (architecture section 4): one vertical Metal2 wire a cell, metal2.w wide, centred
        on x = xc, with a Via1 from y = v0 and one from y = v1 (their lower edges), Mn.c1 beyond each; at
        least metal2.len_min long; every pin keeps metal2.pin_clear in x from its centre. The Metal1 under
        each Via1 is the caller's, enclosing it by V1.c and V1.c1."""
        t = self.t
        if self.jumpers:
            raise LayoutError(f"{self.name}: a second Metal2 jumper; the last way allows one a cell")
        v, w, end = t.nm("V1.a"), t.nm("metal2.w"), t.nm("Mn.c1")
        lo, hi = min(v0, v1), max(v0, v1)
        m2 = Box("Metal2", xc - w // 2, lo - end, xc + w // 2, hi + v + end)
        if m2.h < t.nm("metal2.len_min"):
            raise LayoutError(f"{self.name}: Metal2 jumper {m2.h} nm long, under metal2.len_min "
                              f"{t.nm('metal2.len_min')} nm")
        for p in self.on("Metal1.pin"):
            self._pin_clear(p.x0, p.x1, m2)
        for y in (v0, v1):
            self.box("Via1", xc - v // 2, y, xc + v // 2, y + v)
        self.jumpers.append(self.box("Metal2", m2.x0, m2.y0, m2.x1, m2.y1))
        return m2

    def _pin_clear(self, x0: int, x1: int, jumper: Box) -> None:
        xc, clear = (jumper.x0 + jumper.x1) // 2, self.t.nm("metal2.pin_clear")
        if x1 > xc - clear and x0 < xc + clear:
            raise LayoutError(f"{self.name}: pin shape {x0}..{x1} within metal2.pin_clear {clear} nm in x "
                              f"of the Metal2 jumper at x = {xc}")

    def supply_labels(self) -> None:
        """VSS and VDD labels and pin shapes on the rails."""
        t = self.t
        half = t.nm("rail.width") // 2
        for net, y in (("VSS", t.nm("rail.vss_y")), ("VDD", t.nm("rail.vdd_y"))):
            self.box("Metal1.pin", 0, y - half, self.width, y + half)
            self.labels.append(Label("Metal1.text", net, self.width // 2, y))

    def mirror_y(self, rename: dict[str, str]) -> None:
        """Add the mirror image about the cell's middle (y -> height - y) of every box and label drawn so
        far, each label's net renamed by rename (a double-height cell draws one half-row and mirrors it)."""
        h = self.height
        for b in list(self.boxes):
            self.box(b.layer, b.x0, h - b.y1, b.x1, h - b.y0)
        for lb in list(self.labels):
            self.labels.append(Label(lb.layer, rename.get(lb.text, lb.text), lb.x, h - lb.y))

    # -- output --------------------------------------------------------------------------------------------
    def write_gds(self, path: Path | str) -> Path:
        from clockless_bridge.layout.layers import activate, gds_layer
        import gdsfactory as gf

        activate()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        comp = gf.Component(self.name)
        for b in self.boxes:
            comp.add_polygon([(b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y0 / 1000),
                              (b.x1 / 1000, b.y1 / 1000), (b.x0 / 1000, b.y1 / 1000)], layer=gds_layer(b.layer))
        for lb in self.labels:
            comp.add_label(lb.text, position=(lb.x / 1000, lb.y / 1000), layer=gds_layer(lb.layer))
        comp.write_gds(path, with_metadata=False)
        return path


@dataclass(frozen=True)
class Column:
    """A gate column of a Stack: poly from below the NMOS band to above the PMOS band."""
    index: int
    x0: int
    x1: int
    net: str


@dataclass(frozen=True)
class NodeAt:
    """A node of a Stack as placed: its x span between the gates, and its contacts in each band."""
    index: int
    x0: int
    x1: int
    n: Node
    p: Node
    n_conts: tuple[tuple[Box, ...], ...]
    p_conts: tuple[tuple[Box, ...], ...]


class Stack:
    """NMOS and PMOS diffusion strips that share gate columns, starting at x0.

    nodes: n+1 pairs (NMOS node, PMOS node); gates: n pairs (NMOS gate, PMOS gate). Each column's two gates
    must carry the same net. The NMOS band is bottom-aligned at nmos.y0, the PMOS band top-aligned at
    pmos.y1. Where a node joins gates of unequal width the wider diffusion stops Gat.d short of the narrower
    gate, so the narrower device keeps its width.
    """

    def __init__(self, cell: Cell, x0: int, nodes: list[tuple[Node, Node]], gates: list[tuple[Gate, Gate]]):
        t = cell.t
        if len(nodes) != len(gates) + 1 or not gates:
            raise LayoutError(f"{cell.name}: a stack needs one node more than gates")
        self.cell = cell
        L = t.nm("Gat.a1")
        wn, wp = t.nm("nmos.w_max"), t.nm("pmos.w_max")
        for gn, gp in gates:
            if gn.net != gp.net:
                raise LayoutError(f"{cell.name}: a column has NMOS gate {gn.net} and PMOS gate {gp.net}")
            if not (t.nm("hold.w") <= gn.w <= wn) or not (t.nm("hold.w") <= gp.w <= wp):
                raise LayoutError(f"{cell.name}: gate widths {gn.w}/{gp.w} outside {t.nm('hold.w')}.."
                                  f"{wn}/{wp} nm")
        for i in (0, -1):
            if not (nodes[i][0].contacted and nodes[i][1].contacted):
                raise LayoutError(f"{cell.name}: a strip's ends must be contacted")
        # x positions
        end = t.nm("gap.end")
        self.columns: list[Column] = []
        x = x0 + end
        spans = [(x0, x)]
        for i, (gn, _gp) in enumerate(gates):
            self.columns.append(Column(i, x, x + L, gn.net))
            x += L
            if i + 1 < len(gates):
                n, p = nodes[i + 1]
                g = self._gap(t, n, p)
                spans.append((x, x + g))
                x += g
        spans.append((x, x + end))
        self.x0, self.x1 = x0, x + end

        # diffusion: one rectangle a gate, stretched over the nodes at either side
        y_n0 = t.nm("nmos.y0")
        y_p1 = t.nm("pmos.y1")
        for k, band in enumerate(("n", "p")):
            for i, col in enumerate(self.columns):
                w = gates[i][k].w
                lo = self.x0 if i == 0 else self._end(w, gates[i - 1][k].w, col, self.columns[i - 1])
                hi = self.x1 if i == len(gates) - 1 else self._end(w, gates[i + 1][k].w, col, self.columns[i + 1])
                y0, y1 = (y_n0, y_n0 + w) if band == "n" else (y_p1 - w, y_p1)
                cell.box("Activ", lo, y0, hi, y1)
        # gate poly: from the NMOS band's end cap to the PMOS band's
        ec = t.nm("Gat.c")
        for col in self.columns:
            cell.box("GatPoly", col.x0, y_n0 - ec, col.x1, y_p1 + ec)
        # contacts in the contacted nodes
        self.nodes: list[NodeAt] = []
        cf, c = t.nm("Cnt.f"), t.nm("Cnt.a")
        for i, ((n, p), (sx0, sx1)) in enumerate(zip(nodes, spans)):
            conts = {}
            for band, node in (("n", n), ("p", p)):
                if not node.contacted:
                    conts[band] = ()
                    continue
                k = 0 if band == "n" else 1
                wl = gates[i - 1][k].w if i > 0 else None
                wr = gates[i][k].w if i < len(gates) else None
                w = min(v for v in (wl, wr) if v is not None)
                y0, y1 = (y_n0, y_n0 + w) if band == "n" else (y_p1 - w, y_p1)
                if i == 0:
                    xs = [sx1 - cf - c // 2]
                elif i == len(gates):
                    xs = [sx0 + cf + c // 2]
                else:
                    xs = [(sx0 + sx1) // 2]
                conts[band] = tuple(tuple(cell.contact_column(xc, y0, y1, node.rows)) for xc in xs)
            self.nodes.append(NodeAt(i, sx0, sx1, n, p, conts["n"], conts["p"]))
        self.gates = gates

    @staticmethod
    def _gap(t: Template, n: Node, p: Node) -> int:
        gaps = set()
        for node in (n, p):
            if node.gap is not None:
                gaps.add(node.gap)
            else:
                gaps.add(t.nm("gap.contacted") if node.contacted else t.nm("gap.plain"))
        g = max(gaps)
        least = t.nm("gap.contacted") if (n.contacted or p.contacted) else t.nm("gap.plain")
        if g < least:
            raise LayoutError(f"gap {g} nm below {least} nm")
        return g

    def _end(self, w: int, w_other: int, this: Column, other: Column) -> int:
        """Where a gate's diffusion ends at the node it shares with a neighbouring gate: equal widths meet
        in the middle; the narrower reaches the other gate; the wider stops Gat.d short of the narrower."""
        gd = self.cell.t.nm("Gat.d")
        if other.x0 < this.x0:  # the node on this gate's left
            if w == w_other:
                return (other.x1 + this.x0) // 2
            return other.x1 if w < w_other else other.x1 + gd
        if w == w_other:
            return (this.x1 + other.x0) // 2
        return other.x0 if w < w_other else other.x0 - gd

    def node(self, i: int) -> NodeAt:
        return self.nodes[i]

    def col(self, i: int) -> Column:
        return self.columns[i]
