"""ngspice decks of the characteriser"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from clockless_bridge.characterise.logic import KIT_CELLS, Candidate, CellSpec, forced, sequence_to
from clockless_bridge.characterise.model import Corner, ModelError

# The kit's grid (sg13g2_stdcell_typ_1p20V_25C.lib, template TIMING_DELAY_7x7ds1): 20-80 % slew in ns and
# load in pF, so every table compares point for point with the kit's cells.
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# Where the pin capacitance is measured and the Verilog delays are taken: index (1, 1), 96.6 ps, 23.4 fF.
PIN_ENTRY = (1, 1)

# Time line of every copy. At 0 s the inputs hold a vector that forces the output, so the DC operating point
# is unique. Each later vector of the copy's sequence (logic.sequence_to) comes PREP_NS apart from
# T_FIRST_NS, one input changing with a PREP_RAMP_NS straight ramp. The measured edge starts at T0, the same
# for every copy of the deck: a straight ramp whose 20 to 80 % time is the grid's slew (full ramp = slew /
# 0.6, the driver waveform of signoff's arcs check).
T_FIRST_NS = 1.0        # first change of a copy's sequence
PREP_NS = 4.0           # between changes of the sequence (checked: the output rests at its rail at T0)
PREP_RAMP_NS = 0.031    # full ramp of a sequence's edges: the grid's least slew, 18.6 ps / 0.6
SETTLE_NS = 6.0         # after the slowest measured ramp ends, before the run stops (a library cell's deck)
KIT_SETTLE_NS = 12.0    # the same for a kit cell of `make compare`: at 6 ns sg13g2_a221oi_1's rise at ss,
                        # 2.5074 ns and 0.3 pF, had not reached 80 % (review row W21); and for LSUP_DR_1,
                        # whose first draft at ss, 2.5074 ns and 0.3 pF, stood at 2.658 of 3 V at 6 ns
# Energy only from a settled window (spec/cells.md, Characterisation: energy from a settled window). Over the
# window's last 0.5 ns (lb) each copy's supply current must lie within SETTLE_A of its end state's leakage
# current at the DC operating point (the pins deck of the same cell and corner). A copy that has not settled
# runs again in a lengthened deck whose stop after the slowest ramp is twice the last one's, at most
# MAX_LENGTHENINGS times, at tran's largest step ENERGY_TRAN_MAX_NS. A lengthened deck gives only the charge
# after the first run's window (its own charge to the stop less its charge to that window's end); the
# charge up to it, and the delays and slews, stay the first run's at TRAN_MAX_NS. Then the run fails with its
# deck named. A lengthened deck past MAX_POINTS time points is not run: it fails with its name.
SETTLE_A = 10e-9        # 10 nA: about 0.06 fJ of an energy figure (the reason in spec/cells.md)
MAX_LENGTHENINGS = 2    # stops 2 and 4 times the first's after the slowest ramp: 12 and 24 ns (kit: 24, 48)
ENERGY_TRAN_MAX_NS = 0.02   # largest step of a lengthened deck (tests/test_characterise.py: the energy
                            # within 0.2 % of the same deck's at TRAN_MAX_NS)
TRAN_STEP_NS = 0.01     # tran's print step
TRAN_MAX_NS = 0.01      # tran's largest internal step
# Tighten the truncation-error control so that the step shortens on the fastest output edges. ngspice's
# default charge tolerance, 1e-14 C, is more than a 1 fF load's whole swing: at the largest step alone a 15
# to 20 ps slew reads up to 2.3 ps long (ISO_NULL_1 at tt in the Liberty of bfd93ad, side_states_iso).
TRAN_OPTIONS = ".options chgtol=1e-17 trtol=1"
MAX_POINTS = 3000       # time points a run, at most (design review DR7)
RAIL_FRACTION = 0.05    # the output rests within 5 % of VDD of its rail at T0 and at the end
LEAK_AT_NS = 1.0        # leakage copies: supply current and output read at this time
END_NS = 0.1            # the end of the measurements, this long before the stop (ngspice finds nothing at it)
# Every copy has its own source of each of the cell's power pins (CellSpec.supplies): vdd_K for VDD, vddh_K
# for VDDH (a shifter's output side), at the corner's level of that name. Inputs swing to VDD; outputs swing
# to their own supply (CellSpec.output_supply), against whose level delay, slew, rails and initial condition
# are measured. Energy and leakage sum both sources.
# Each power pin: the prefix of its source's measurements and the name of its source, node and corner level.
SUPPLY = {"VDD": ("", "vdd"), "VDDH": ("h", "vddh")}


def level(corner: Corner, supply: str) -> float:
    """The corner's voltage of a power pin (VDD: corner.vdd, VDDH: corner.vddh)."""
    if supply not in SUPPLY:
        raise ModelError(f"no supply {supply!r}: {', '.join(SUPPLY)}")
    return float(getattr(corner, SUPPLY[supply][1]))


def out_level(d: "Deck") -> float:
    """The level the deck's outputs swing to."""
    return level(d.corner, d.cell.output_supply)


@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a deck: it reaches `cand`'s start state, then `cand.pin` makes its edge with
    the grid's slew index i into the grid's load index j. For a leakage copy, cand.in_edge is 'none'."""
    key: str
    cand: Candidate
    i: int
    j: int


# A deck holds many copies of one extracted cell, each with its own supplies, input sources and load, all in
# one transient, so the kit's models load once a deck. A grid deck holds one side state of one arc at every
# grid point; in a cell of more than one output the measured output is y_K and the others are open. A pins
# deck holds input capacitance (every input, both edges, from every stable state) and leakage (every stable
# state).
@dataclass(frozen=True)
class Deck:
    name: str               # folder name: CELL_CORNER_KIND[_PIN_EDGE[_sN]]
    cell: CellSpec
    corner: Corner
    kind: str               # grid, pins
    copies: tuple[Copy, ...]
    t0_ns: float
    tstop_ns: float
    lengthened: int = 0     # 0, or how many times its stop after the slowest ramp was doubled (energy only)
    ramp_ns: float = 0.0    # the slowest ramp, from which the stop counts

    @property
    def tran_max_ns(self) -> float:
        return ENERGY_TRAN_MAX_NS if self.lengthened else TRAN_MAX_NS

    @property
    def head_end_ns(self) -> float:
        """The end of the first run's window: a lengthened deck's energy is the first run's charge up to
        here and its own after it (flow.arc_figures)."""
        return self.t0_ns + self.ramp_ns + settle_ns(self.cell) - END_NS


def full_ramp_ns(slew_ns: float) -> float:
    return slew_ns / 0.6


def settle_ns(cell: CellSpec) -> float:
    """How long a deck of `cell` runs after its slowest input ramp ends: KIT_SETTLE_NS for a kit cell
    characterised for the comparison and for a level shifter (outputs on VDDH), SETTLE_NS for the library's
    other cells."""
    return KIT_SETTLE_NS if cell.name in KIT_CELLS or cell.output_supply != "VDD" else SETTLE_NS


def plan(cell: CellSpec, corner: Corner, kind: str, name: str, copies: list[Copy], lengthened: int = 0,
         ramp_ns: float | None = None) -> Deck:
    """A deck of `copies`, stopping settle_ns(cell) x 2^lengthened after the slowest ramp (of its copies, or
    `ramp_ns`: the ramp of the deck a lengthened one comes from)."""
    if not copies:
        raise ModelError(f"{name}: a deck with no copy")
    keys = [c.key for c in copies]
    if len(set(keys)) != len(keys):
        raise ModelError(f"{name}: copy keys repeat")
    if not 0 <= lengthened <= MAX_LENGTHENINGS:
        raise ModelError(f"{name}: lengthened {lengthened} times, at most {MAX_LENGTHENINGS}")
    k = max(len(sequence_to(cell, c.cand.vec0, c.cand.y0)) - 1 for c in copies)
    t0 = T_FIRST_NS + k * PREP_NS
    edges = [c for c in copies if c.cand.in_edge != "none"]
    ramp = max((full_ramp_ns(SLEWS_NS[c.i]) for c in edges), default=0.0) if ramp_ns is None else ramp_ns
    tstop = t0 + ramp + settle_ns(cell) * 2 ** lengthened
    return Deck(name, cell, corner, kind, tuple(copies), t0, tstop, lengthened, ramp)


def least_points(d: Deck) -> int:
    """The time points a run of `d` takes at the least: its stop over tran's largest step."""
    return math.ceil(d.tstop_ns / d.tran_max_ns - 1e-9)


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def input_waves(d: Deck, cp: Copy) -> dict[str, list[tuple[float, float]]]:
    """Time (ns) and level (V) of each input of a copy."""
    vdd = d.corner.vdd
    if cp.cand.in_edge == "none":          # leakage: the state's vector from time 0, no edge
        return {pin: [(0.0, cp.cand.vec0[n] * vdd)] for n, pin in enumerate(d.cell.inputs)}
    seq = sequence_to(d.cell, cp.cand.vec0, cp.cand.y0)
    waves: dict[str, list[tuple[float, float]]] = {}
    for n, pin in enumerate(d.cell.inputs):
        pts = [(0.0, seq[0][n] * vdd)]
        for m in range(1, len(seq)):
            if seq[m][n] != seq[m - 1][n]:
                t = T_FIRST_NS + (m - 1) * PREP_NS
                pts += [(t, seq[m - 1][n] * vdd), (t + PREP_RAMP_NS, seq[m][n] * vdd)]
        if cp.cand.in_edge != "none" and pin == cp.cand.pin:
            v0 = cp.cand.vec0[n] * vdd
            v1 = vdd - v0
            pts += [(d.t0_ns, v0), (d.t0_ns + full_ramp_ns(SLEWS_NS[cp.i]), v1)]
        waves[pin] = pts
    return waves


def measures(d: Deck, cp: Copy) -> dict[str, str]:
    """Each measurement of a copy: name: kind ('trig', 'range' for integ and avg, 'find')."""
    k = cp.key
    pre = [SUPPLY[s][0] for s in d.cell.supplies]
    if cp.cand.in_edge == "none":
        return {**{f"{h}lk_{k}": "find" for h in pre}, f"yop_{k}": "find",
                **{f"li_{p.lower()}_{k}": "find" for p in d.cell.inputs}}
    out = {f"ya_{k}": "find", f"yb_{k}": "find"}
    if d.kind == "pins":
        out[f"qin_{k}"] = "range"
    else:
        out.update({f"d_{k}": "trig", f"s_{k}": "trig"})
        for h in pre:
            out.update({f"{h}q_{k}": "range", f"{h}la_{k}": "range", f"{h}lb_{k}": "range"})
            if d.lengthened:
                out[f"{h}qh_{k}"] = "range"
    return out


def meas_lines(d: Deck, cp: Copy) -> list[str]:
    vdd, vout = d.corner.vdd, out_level(d)
    k, t0, ts = cp.key, d.t0_ns, d.tstop_ns
    y = f"y_{k}"
    sources = [(SUPPLY[s][0], f"{SUPPLY[s][1]}_{k}") for s in d.cell.supplies]
    # Leakage: the power that every source gives the cell (an input's gate current is leakage too) at the DC
    # operating point. The inputs hold the state's vector from time 0 and .ic holds the output at its rail
    # during the operating point (in a hold state also the inner nodes of a latch, CellSpec.state_nodes);
    # it is read LEAK_AT_NS later. A state reached by input edges did not settle within 30 ns (hold states
    # read up to 8 times the operating point), and a plain op with .nodeset lost the state where ngspice
    # fell back to gmin stepping (ss, 125 C).
    if cp.cand.in_edge == "none":
        held = forced(d.cell, cp.cand.vec0) is None      # a forcing vector sets the inner nodes itself
        return [f".ic v({y})={cp.cand.y0 * vout:g}"] + [
                f".ic v(x_{k}.{n})={(cp.cand.y0 if same else 1 - cp.cand.y0) * vdd:g}"
                for n, same in d.cell.state_nodes if held] + [
                f".meas tran {h}lk_{k} find i({src}) at={LEAK_AT_NS:g}n" for h, src in sources] + [
                f".meas tran yop_{k} find v({y}) at={LEAK_AT_NS:g}n"] + [
                f".meas tran li_{p.lower()}_{k} find i(vin_{p.lower()}_{k}) at={LEAK_AT_NS:g}n" for p in d.cell.inputs]
    lines = [f".meas tran ya_{k} find v({y}) at={t0:.6g}n"]
    te = ts - END_NS
    lines.append(f".meas tran yb_{k} find v({y}) at={te:.6g}n")
    pin = f"{cp.cand.pin.lower()}_{k}"
    ramp_end = t0 + full_ramp_ns(SLEWS_NS[cp.i])
    if d.kind == "pins":
        lines.append(f".meas tran qin_{k} integ i(vin_{cp.cand.pin.lower()}_{k}) from={t0:.6g}n "
                     f"to={ramp_end + settle_ns(d.cell):.6g}n")
        return lines
    ie, oe = cp.cand.in_edge, cp.cand.out_edge()
    half, out_half = f"{vdd / 2:.6g}", f"{vout / 2:.6g}"
    lo, hi = f"{0.2 * vout:.6g}", f"{0.8 * vout:.6g}"
    a, b = (lo, hi) if oe == "rise" else (hi, lo)
    lines += [
        f".meas tran d_{k} trig v({pin}) val={half} {ie}=1 td={t0:.6g}n targ v({y}) val={out_half} {oe}=1 td={t0:.6g}n",
        f".meas tran s_{k} trig v({y}) val={a} {oe}=1 td={t0:.6g}n targ v({y}) val={b} {oe}=1 td={t0:.6g}n",
    ]
    for h, src in sources:
        lines += [
            f".meas tran {h}q_{k} integ i({src}) from={t0:.6g}n to={te:.6g}n",
            f".meas tran {h}la_{k} avg i({src}) from={t0 - 0.5:.6g}n to={t0:.6g}n",
            f".meas tran {h}lb_{k} avg i({src}) from={te - 0.5:.6g}n to={te:.6g}n",
        ]
        if d.lengthened:
            lines.append(f".meas tran {h}qh_{k} integ i({src}) from={t0:.6g}n to={d.head_end_ns:.6g}n")
    return lines


def write(d: Deck, netlist: Path, ports: tuple[str, ...], pdk_root: str) -> str:
    """The deck's text. `ports` is the subcircuit's port order in `netlist` (from its .subckt line)."""
    c, corner = d.cell, d.corner
    need = {*c.inputs, *c.outputs, *c.supplies, "VSS"}
    if set(ports) != need:
        raise ModelError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(sorted(need))}")
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f"* {d.name}: {c.name} at {corner.name} (mos_{corner.process}, {corner.temp_c:g} C, VDD {corner.vdd:g} V"
        + (f", {c.output_supply} {out_level(d):g} V" if c.output_supply != "VDD" else "") + "), "
        f"{d.kind} deck, {len(d.copies)} copies",
        "* Written by clockless_bridge.characterise (src/clockless_bridge/characterise/decks.py); do not edit.",
        f"* Every copy: its own supply {' and '.join(SUPPLY[s][1] + '_K' for s in c.supplies)}, inputs and load; edges measured from T0 = {d.t0_ns:g} ns, stop "
        f"{d.tstop_ns:g} ns.",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".include {netlist}",
        f".temp {corner.temp_c:g}",
        "",
    ]
    for cp in d.copies:
        k = cp.key
        side = cp.cand.side(c) if cp.cand.in_edge != "none" else "leakage"
        load = LOADS_PF[cp.j] if cp.cand.in_edge != "none" else 0.0
        edge = f"{cp.cand.pin} {cp.cand.in_edge}, slew {SLEWS_NS[cp.i]:g} ns" if cp.cand.in_edge != "none" else "no edge"
        lines.append(f"* copy {k}: from {side}, {edge}, load {load * 1000:g} fF")
        for s in c.supplies:
            src = f"{SUPPLY[s][1]}_{k}"
            lines.append(f"{src} {src} 0 {level(corner, s):g}")
        for pin, pts in input_waves(d, cp).items():
            lines.append(f"vin_{pin.lower()}_{k} {pin.lower()}_{k} 0 {_pwl(pts)}")
        nodes = {p: f"{p.lower()}_{k}" for p in c.inputs}
        nodes[c.output] = f"y_{k}"
        for o in c.outputs[1:]:                 # a further output: open, no load
            nodes[o] = f"open_{o.lower()}_{k}"
        for s in c.supplies:
            nodes[s] = f"{SUPPLY[s][1]}_{k}"
        nodes["VSS"] = "0"
        lines.append(f"x_{k} " + " ".join(nodes[p] for p in ports) + f" {c.name}")
        if load > 0:
            lines.append(f"cl_{k} y_{k} 0 {load:.6g}p")
        lines += meas_lines(d, cp)
        lines.append("")
    lines += [
        TRAN_OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {min(TRAN_STEP_NS, d.tran_max_ns):g}n {d.tstop_ns:.6g}n 0 {d.tran_max_ns:g}n",
        "let npts = length(time)",
        "print npts",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def subckt_ports(text: str, name: str, where: str) -> tuple[str, ...]:
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return tuple(f[2:])
    raise ModelError(f"{where}: no .subckt {name}")


def grid_copies(cand: Candidate) -> list[Copy]:
    return [Copy(f"{i}_{j}", cand, i, j) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
