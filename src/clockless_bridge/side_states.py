"""Side-state check of the Liberty tables"""

from __future__ import annotations

import argparse
import glob
import itertools
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from clockless_bridge.characterise.liberty import LibertyError, read_library
from clockless_bridge.characterise.model import ModelError

# The check's own description of each cell: input pins, output pins, next output of each from the input
# levels and the output's present level, and the legal inputs. Written from the cells' definitions in
# spec/cells.md, not from the characteriser's.
Vector = tuple[int, ...]


def threshold(weights: tuple[int, ...], limit: int):
    def nxt(vec: Vector, y: int) -> int:
        if sum(w * v for w, v in zip(weights, vec)) >= limit:
            return 1
        return y if any(vec) else 0
    return nxt


@dataclass(frozen=True)
class CellModel:
    inputs: tuple[str, ...]
    outputs: dict[str, object]          # output pin: next(vec, y)
    legal: object = None                # legal(vec), or None where every vector is legal

    def is_legal(self, vec: Vector) -> bool:
        return self.legal is None or bool(self.legal(vec))


MODELS = {
    "TH23_1": CellModel(("A", "B", "C"), {"Y": threshold((1, 1, 1), 2)}),
    "TH34W2_1": CellModel(("A", "B", "C", "D"), {"Y": threshold((2, 1, 1, 1), 3)}),
    "ISO_NULL_1": CellModel(("A_T", "A_F", "ISO"),
                            {"Y_T": lambda v, y: v[0] & (1 - v[2]), "Y_F": lambda v, y: v[1] & (1 - v[2])},
                            legal=lambda v: not (v[0] and v[1])),
}

# The entries the row re-simulates: (output, input, input edge, index_1, index_2) of the Liberty's tables.
CASES = {
    "TH34W2_1": (("Y", "D", "rise", 6, 0), ("Y", "D", "rise", 0, 0)),
    "TH23_1": (("Y", "A", "rise", 6, 0),),
    "ISO_NULL_1": (("Y_T", "A_T", "rise", 0, 0), ("Y_T", "A_T", "fall", 0, 0)),
}

REL_BOUND = 0.05            # within 5 % of ngspice
ABS_BOUND_NS = 0.002        # or within 2 ps
PREP_NS = 1.0               # between the edges that set up the side state
SETUP_NS = 10.0             # from the last of them to the measured edge
AFTER_NS = 5.0              # from the end of the measured ramp to the stop
TRAN_MAX_NS = 0.0005        # largest step: 0.5 ps


class CheckError(Exception):
    """The check cannot give a figure: an input it cannot read, a state it cannot reach, a failed run."""


@dataclass(frozen=True)
class Side:
    """One legal side state of an arc: the input vector and output level before the edge."""
    vec: Vector
    y: int

    def words(self, cell: CellModel, out: str) -> str:
        return " ".join(f"{p}={v}" for p, v in zip(cell.inputs, self.vec)) + f" {out}={self.y}"


def side_states(cell: CellModel, out: str, pin: str, edge: str) -> list[Side]:
    """Every stable legal state from which `pin`'s edge leaves a legal vector and switches `out`."""
    if out not in cell.outputs:
        raise CheckError(f"no output {out}")
    if pin not in cell.inputs or edge not in ("rise", "fall"):
        raise CheckError(f"no input edge {pin} {edge}")
    k = cell.inputs.index(pin)
    nxt = cell.outputs[out]
    found = []
    for vec in itertools.product((0, 1), repeat=len(cell.inputs)):
        if vec[k] != (edge == "fall") or not cell.is_legal(vec):
            continue
        after = vec[:k] + (1 - vec[k],) + vec[k + 1:]
        if not cell.is_legal(after):
            continue
        for y in (0, 1):
            if nxt(vec, y) == y and nxt(after, y) != y:
                found.append(Side(vec, y))
    if not found:
        raise CheckError(f"{pin} {edge} never switches {out}")
    return found


def setup_edges(cell: CellModel, out: str, side: Side) -> list[int]:
    """The inputs raised one at a time, in pin order, from all inputs at 0 to the side state's vector;
    CheckError where that path does not end in the side state's output."""
    nxt = cell.outputs[out]
    vec = (0,) * len(cell.inputs)
    if nxt(vec, 0) != 0 or nxt(vec, 1) != 0:
        raise CheckError("all inputs at 0 do not force the output to 0")
    y = 0
    raised = []
    for k, level in enumerate(side.vec):
        if level:
            vec = vec[:k] + (1,) + vec[k + 1:]
            if not cell.is_legal(vec):
                raise CheckError(f"the set-up passes an illegal vector {vec}")
            y = nxt(vec, y)
            raised.append(k)
    if y != side.y:
        raise CheckError(f"raising the inputs in order ends with {out}={y}, not {side.words(cell, out)}")
    return raised


@dataclass(frozen=True)
class Entry:
    """One entry of one arc: input slew (20-80 %) and load of the Liberty's index."""
    out: str
    pin: str
    edge: str
    i: int
    j: int
    slew_ns: float
    load_pf: float


def write_deck(cell_name: str, cell: CellModel, ports: tuple[str, ...], entry: Entry, sides: list[Side],
               header: Path, netlist: Path) -> str:
    """One instance of the cell for each side state, each with its own sources and load."""
    if sorted(ports) != sorted([*cell.inputs, *cell.outputs, "VDD", "VSS"]):
        raise CheckError(f".subckt {cell_name} ports {' '.join(ports)} are not the cell's pins and VDD, VSS")
    k = cell.inputs.index(entry.pin)
    ramp = entry.slew_ns / 0.6
    raised = {n: setup_edges(cell, entry.out, s) for n, s in enumerate(sides)}
    t_arc = PREP_NS * (1 + max(len(r) for r in raised.values())) + SETUP_NS
    t_stop = t_arc + ramp + AFTER_NS
    lines = [f"* side_states: {cell_name} {entry.pin} {entry.edge} to {entry.out}, "
             f"{entry.slew_ns * 1e3:g} ps, {entry.load_pf * 1e3:g} fF",
             f".include {header}",
             f".include {netlist}",
             ""]
    for n, side in enumerate(sides):
        lines.append(f"* copy {n}: {side.words(cell, entry.out)}")
        lines.append(f"vdd_{n} vdd_{n} 0 {{vdd}}")
        for m, pin in enumerate(cell.inputs):
            pts = [(0.0, 0)]
            if m in raised[n]:
                t = PREP_NS * (1 + raised[n].index(m))
                pts += [(t, 0), (t + 0.031, 1)]
            if m == k:
                pts += [(t_arc, side.vec[k]), (t_arc + ramp, 1 - side.vec[k])]
            pwl = " ".join(f"{t:.6g}n {{{lvl}*vdd}}" for t, lvl in pts)
            lines.append(f"vin_{pin.lower()}_{n} {pin.lower()}_{n} 0 pwl({pwl})")
        nodes = {p: f"{p.lower()}_{n}" for p in [*cell.inputs, *cell.outputs]}
        nodes.update({"VDD": f"vdd_{n}", "VSS": "0"})
        lines.append(f"x{n} " + " ".join(nodes[p] for p in ports) + f" {cell_name}")
        lines.append(f"cl_{n} {entry.out.lower()}_{n} 0 {entry.load_pf * 1e3:.6g}f")
        rise = entry.edge == "rise"
        out_edge = "rise" if side.y == 0 else "fall"
        lo, hi = ("0.2", "0.8") if out_edge == "rise" else ("0.8", "0.2")
        y = f"v({entry.out.lower()}_{n})"
        lines += [
            f".meas tran dly_{n} trig v({entry.pin.lower()}_{n}) val={{0.5*vdd}} {'rise' if rise else 'fall'}=1 "
            f"td={t_arc:.6g}n targ {y} val={{0.5*vdd}} {out_edge}=1 td={t_arc:.6g}n",
            f".meas tran slw_{n} trig {y} val={{{lo}*vdd}} {out_edge}=1 td={t_arc:.6g}n "
            f"targ {y} val={{{hi}*vdd}} {out_edge}=1 td={t_arc:.6g}n",
            f".meas tran ybefore_{n} find {y} at={t_arc:.6g}n",
            "",
        ]
    lines += [".control",
              "set num_threads=1",
              f"tran {TRAN_MAX_NS:g}n {t_stop:.6g}n 0 {TRAN_MAX_NS:g}n",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


_VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def read_measures(log: str, count: int) -> dict[str, float]:
    """dly_N, slw_N and ybefore_N (s, s, V) of each of `count` copies from ngspice's output; CheckError on an error,
    a failed, missing, repeated or garbled measurement."""
    for line in log.splitlines():
        if re.match(r"^\s*(error|fatal)\b", line, re.I) or re.search(r"aborted|timestep too small", line, re.I):
            raise CheckError(f"ngspice: {line.strip()}")
    want = {f"{kind}_{n}" for n in range(count) for kind in ("dly", "slw", "ybefore")}
    got: dict[str, float] = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=", line)
        if not m or m.group(1) not in want:
            continue
        if "failed" in line:
            raise CheckError(f"ngspice: measurement {m.group(1)} failed: {line.strip()}")
        v = _VALUE.match(line.strip())
        if not v:
            raise CheckError(f"ngspice: a garbled measurement: {line.strip()!r}")
        if v.group(1) in got:
            raise CheckError(f"ngspice: measurement {v.group(1)} twice")
        got[v.group(1)] = float(v.group(2))
    missing = sorted(want - set(got))
    if missing:
        raise CheckError(f"ngspice: no measurement {', '.join(missing[:3])}")
    return got


def slowest(delays: list[float]) -> int:
    """The index of the greatest delay; on a tie, the first."""
    if not delays:
        raise CheckError("no side state to compare")
    best = 0
    for n, d in enumerate(delays):
        if d > delays[best]:
            best = n
    return best


def error_ratio(table_ns: float, spice_ns: float) -> float:
    """|table - ngspice| over the bound, the greater of 5 % of ngspice and 2 ps: 1 or less passes."""
    if not spice_ns > 0:
        raise CheckError(f"an ngspice figure of {spice_ns:g} ns is not positive")
    return abs(table_ns - spice_ns) / max(REL_BOUND * spice_ns, ABS_BOUND_NS)


def liberty_of(pattern: str, corner: str) -> Path:
    hits = sorted(glob.glob(pattern.format(corner=corner)))
    if len(hits) != 1:
        raise CheckError(f"{pattern.format(corner=corner)}: {len(hits)} Liberty files, one expected")
    return Path(hits[0])


def arc_tables(lib_path: Path, cell_name: str, out: str, pin: str, vdd: float):
    """The timing group of `pin` on `out` of `cell_name` in a Liberty file whose nom_voltage is `vdd`."""
    try:
        lib = read_library(lib_path.read_text(), str(lib_path))
    except OSError as e:
        raise CheckError(f"{lib_path}: {e.strerror}") from None
    except (LibertyError, ModelError) as e:
        raise CheckError(str(e)) from None
    if abs(lib.corner.vdd - vdd) > 1e-6:
        raise CheckError(f"{lib_path}: VDD {lib.corner.vdd:g} V, the corner's {vdd:g} V")
    cell = next((c for c in lib.cells if c.name == cell_name), None)
    if cell is None:
        raise CheckError(f"{lib_path}: no cell {cell_name}")
    arcs = cell.arcs if cell.output == out else next((o.arcs for o in cell.others if o.name == out), None)
    if arcs is None:
        raise CheckError(f"{lib_path}: {cell_name} has no output {out}")
    arc = next((a for a in arcs if a.related_pin == pin), None)
    if arc is None:
        raise CheckError(f"{lib_path}: {cell_name} {out} has no timing from {pin}")
    return arc


def judge(cell_name: str, cell: CellModel, entry: Entry, sides: list[Side], vals: dict[str, float],
          arc) -> list[str]:
    """The report lines and the two figures of one entry: the Liberty's delay against the slowest side
    state's, and its transition against the same side state's slew."""
    delays = [vals[f"dly_{n}"] * 1e9 for n in range(len(sides))]
    slews = [vals[f"slw_{n}"] * 1e9 for n in range(len(sides))]
    out_edge = "rise" if sides[0].y == 0 else "fall"
    if any(("rise" if s.y == 0 else "fall") != out_edge for s in sides):
        raise CheckError(f"{entry.pin} {entry.edge} switches {entry.out} both ways")
    delay_t = getattr(arc, f"cell_{out_edge}")
    slew_t = getattr(arc, f"{out_edge}_transition")
    for t in (delay_t, slew_t):
        if not (entry.i < len(t.slews_ns) and entry.j < len(t.loads_pf)):
            raise CheckError(f"entry ({entry.i}, {entry.j}) is outside the Liberty's {len(t.slews_ns)} x "
                             f"{len(t.loads_pf)} table")
    b = slowest(delays)
    lib_d, lib_s = delay_t.at(entry.i, entry.j), slew_t.at(entry.i, entry.j)
    head = (f"side_states: {cell_name} {entry.pin} {entry.edge}, {entry.out} {out_edge}, "
            f"{entry.slew_ns * 1e3:g} ps, {entry.load_pf * 1e3:g} fF")
    lines = [f"{head}: {side.words(cell, entry.out)}: {delays[n] * 1e3:.2f} ps / {slews[n] * 1e3:.2f} ps"
             + (" (slowest)" if n == b else "") for n, side in enumerate(sides)]
    rd, rs = error_ratio(lib_d, delays[b]), error_ratio(lib_s, slews[b])
    lines.append(f"{head}: Liberty {lib_d * 1e3:.2f} ps / {lib_s * 1e3:.2f} ps, "
                 f"{100 * (lib_d / delays[b] - 1):+.1f} % / {100 * (lib_s / slews[b] - 1):+.1f} %")
    lines += [f"error_ratio = {rd:.6f}", f"error_ratio = {rs:.6f}"]
    return lines


def env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise CheckError(f"${name} is not set")
    return v


def run_ngspice(folder: Path, name: str, deck: str, ngspice: str) -> str:
    (folder / f"{name}.sp").write_text(deck)
    pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
    init = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise CheckError(f"the kit's .spiceinit is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")
    try:
        proc = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2"))
    except OSError as e:
        raise CheckError(f"ngspice could not start: {e}") from None
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise CheckError(f"ngspice exited {proc.returncode}; see {folder / (name + '.log')}")
    return log


def subckt_ports(text: str, cell_name: str) -> tuple[str, ...]:
    for line in text.splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == cell_name:
            return tuple(f[2:])
    raise CheckError(f"no .subckt {cell_name} in the netlist")


def check(cell_name: str, liberty: str, ngspice: str) -> list[str]:
    if cell_name not in CASES:
        raise CheckError(f"no cases for {cell_name}: {', '.join(CASES)}")
    cell = MODELS[cell_name]
    corner = env("SIGNOFF_CORNER")
    try:
        vdd = float(env("SIGNOFF_VDD"))
    except ValueError:
        raise CheckError(f"$SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    header, netlist, folder = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST")), Path(env("SIGNOFF_DIR"))
    try:
        ports = subckt_ports(netlist.read_text(), cell_name)
    except OSError as e:
        raise CheckError(f"{netlist}: {e.strerror}") from None
    lib_path = liberty_of(liberty, corner)
    lines = [f"side_states: {cell_name} at {corner}, VDD {vdd:g} V, against {lib_path}"]
    for n, (out, pin, edge, i, j) in enumerate(CASES[cell_name]):
        arc = arc_tables(lib_path, cell_name, out, pin, vdd)
        entry = Entry(out, pin, edge, i, j, arc.cell_rise.slews_ns[i], arc.cell_rise.loads_pf[j])
        sides = side_states(cell, out, pin, edge)
        print(f"side_states: {cell_name} {pin} {edge} at entry ({i}, {j}): {len(sides)} side states", flush=True)
        log = run_ngspice(folder, f"case{n}", write_deck(cell_name, cell, ports, entry, sides, header, netlist),
                          ngspice)
        vals = read_measures(log, len(sides))
        for m, side in enumerate(sides):
            if abs(vals[f"ybefore_{m}"] - side.y * vdd) > 0.1 * vdd:
                raise CheckError(f"copy {m}: {out} at {vals[f'ybefore_{m}']:.3g} V before the edge, not the side "
                                 f"state {side.words(cell, out)}")
        lines += judge(cell_name, cell, entry, sides, vals, arc)
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="side-state check of the Liberty tables")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--liberty", default="lib/clockless_bridge_{corner}_*.lib",
                    help="the Liberty of each corner, {corner} for its name")
    ap.add_argument("--ngspice", default="ngspice")
    args = ap.parse_args(argv)
    try:
        lines = check(args.cell, args.liberty, args.ngspice)
    except CheckError as e:
        print(f"side_states: FAILED: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
