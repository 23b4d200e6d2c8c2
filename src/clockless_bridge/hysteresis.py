"""The hysteresis proof of the threshold gates (architecture section 7; design review DR4, DR8, DR10).

    python -m clockless_bridge.hysteresis [CELL ...] [-j N] [--corners tt ss] [--report PATH] [--run TEXT]

1. A reference model of TH_mnW_w gates with optional RESET_B or SET_B (active low), built from threshold and
   weights, never from the Verilog (GATES).
2. Verilog: every sequence of 1 to 4 input vectors, from both start states, on cells/CELL/CELL.v in Icarus
   (with -gspecify), compared with the reference model step by step.
3. ngspice on build/extracted/CELL.spice at each corner: one covering stream a gate and corner, in which
   every window of 4 input vectors occurs, and from both start states wherever its first vector is a hold
   vector. Inputs that fall change first, at the step's start; inputs that rise change at its middle,
   after the gate has settled (DR4); the reference model steps through the same intermediate vectors. Only
   the inputs, YB and Y are saved, one sample a step (DR10), in ngspice's binary raw file. Y is read at each
   step's end: 0 below 10 % and 1 above 90 % of VDD; between them is a mismatch. A stream runs in segments
   of SEGMENT_STEPS steps, one ngspice thread each, all in one pool (see SEGMENT_STEPS for why).
4. The report, and the check of signoff/pending: each gate and corner (or its Verilog run) with a mismatch
   or an uncovered pair must have its row release1:hysteresis:CELL:WHERE there, and a row under which
   nothing fails is stale. Either fails the run (exit 1), as does anything that can't run or be read.

A step is STEP_NS long. The start state of a window is the gate's state while its first vector is
applied, after the intermediate vector: a hold vector reached through all-zero inputs starts in 0, so
no window counts as seen from state 1 when the inputs reset the gate on the way in.
"""

from __future__ import annotations

import argparse
import itertools
import math
import os
import struct
import subprocess
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise import run as rn
from clockless_bridge.characterise.compare import CompareError, commit
from clockless_bridge.characterise.model import CORNERS, Corner
from clockless_bridge.template import ROOT
from clockless_bridge.tools import ToolError, require

WINDOW = 4                  # input vectors a window (architecture section 7)
STEP_NS = 3.0               # one input vector a step
FALL_AT_NS = 0.1            # falling inputs start this long after the step's start
RISE_AT_NS = 1.5            # rising inputs start here: 1.24 ns after the falls end (slowest fall, TH34W2_1 at
                            # ss and 23.4 fF: 568.7 ps, reports/characterise_TH34W2_1.md)
SLEW_NS = dk.SLEWS_NS[1]    # 96.6 ps (20-80 %): the characteriser's table entry (1, 1) ...
LOAD_PF = dk.LOADS_PF[1]    # ... and its load, 23.4 fF, at which the Verilog models' delays are taken
LOW, HIGH = 0.1, 0.9        # a level: 0 below 10 %, 1 above 90 % of VDD
MAX_STREAM_BYTES = 10_000_000   # a stream's saved samples, at most (design review DR10)
VERILOG_HALF_NS = 2         # the Verilog bench's half step: its delays are 0.19 to 0.37 ns
PENDING_PREFIX = "release1:hysteresis"


class HysteresisError(Exception):
    """The run can't be made or read: a missing file or tool, a failed simulation, a garbled output."""


# ---- 1. the reference model ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Gate:
    """TH_mnW_w: Y = 1 when the weighted sum of the inputs at 1 reaches `threshold`, Y = 0 when every input
    is 0, otherwise Y holds (thesis section 2.2.3). RESET_B = 0 forces 0, SET_B = 0 forces 1."""
    name: str
    inputs: tuple[str, ...]
    weights: tuple[int, ...]
    threshold: int
    reset_b: str | None = None
    set_b: str | None = None

    def __post_init__(self) -> None:
        if len(self.weights) != len(self.inputs) or not self.inputs or min(self.weights) < 1:
            raise HysteresisError(f"{self.name}: weights {self.weights} for inputs {self.inputs}")
        if not 1 <= self.threshold <= sum(self.weights):
            raise HysteresisError(f"{self.name}: threshold {self.threshold} for weights {self.weights}")
        if self.reset_b and self.set_b:
            raise HysteresisError(f"{self.name}: RESET_B and SET_B together: no state for both at 0")
        if len(set(self.pins)) != len(self.pins):
            raise HysteresisError(f"{self.name}: pins {self.pins} repeat a name")

    @property
    def pins(self) -> tuple[str, ...]:
        """The inputs in the order of a vector's bits, the first the most significant."""
        return self.inputs + tuple(p for p in (self.reset_b, self.set_b) if p)

    @property
    def vectors(self) -> int:
        return 1 << len(self.pins)

    def level(self, vec: int, pin: str) -> int:
        return (vec >> (len(self.pins) - 1 - self.pins.index(pin))) & 1

    def next(self, vec: int, q: int) -> int:
        """The state once settled under input vector `vec`, from state `q`."""
        if self.reset_b and not self.level(vec, self.reset_b):
            return 0
        if self.set_b and not self.level(vec, self.set_b):
            return 1
        s = sum(w for p, w in zip(self.inputs, self.weights) if self.level(vec, p))
        if s >= self.threshold:
            return 1
        if s == 0:
            return 0
        return q

    def holds(self, vec: int) -> bool:
        """Whether `vec` keeps the state: the gate's output depends on where it came from."""
        return self.next(vec, 0) != self.next(vec, 1)

    def forcing(self, state: int) -> int:
        """The vector that puts the gate in `state` from either state, RESET_B and SET_B released: data
        inputs all 0 for 0, all 1 for 1."""
        data = (1 << len(self.inputs)) - 1 if state else 0
        vec = data << (len(self.pins) - len(self.inputs))
        vec |= (1 << (len(self.pins) - len(self.inputs))) - 1       # RESET_B, SET_B at 1
        if self.next(vec, 0) != state or self.next(vec, 1) != state:
            raise HysteresisError(f"{self.name}: vector {vec:0{len(self.pins)}b} does not force {state}")
        return vec

    def step(self, a: int, b: int, q: int) -> tuple[int, int]:
        """From vector `a` in state `q` to vector `b`: inputs that fall first (the intermediate vector a & b),
        then those that rise. Returns (the state under the intermediate vector, the state under b)."""
        m = self.next(a & b, q)
        return m, self.next(b, m)


GATES = {
    "TH22_1": Gate("TH22_1", ("A", "B"), (1, 1), 2),
    "TH23_1": Gate("TH23_1", ("A", "B", "C"), (1, 1, 1), 2),
    "TH34W2_1": Gate("TH34W2_1", ("A", "B", "C", "D"), (2, 1, 1, 1), 3),
    "TH22R_1": Gate("TH22R_1", ("A", "B"), (1, 1), 2, reset_b="RESET_B"),
}


def trajectory(gate: Gate, vectors: list[int], q0: int = 0) -> list[int]:
    """The state at the end of each step of `vectors`; step 0 holds vectors[0] from state q0."""
    out, q, prev = [], q0, None
    for v in vectors:
        q = gate.step(v if prev is None else prev, v, q)[1]
        out.append(q)
        prev = v
    return out


Key = tuple  # (start state or None, vector, vector, vector, vector)


def needed(gate: Gate) -> set[Key]:
    """Every window of WINDOW vectors, from both start states where its first vector holds."""
    out: set[Key] = set()
    for w in itertools.product(range(gate.vectors), repeat=WINDOW):
        if gate.holds(w[0]):
            out.add((0, *w))
            out.add((1, *w))
        else:
            out.add((None, *w))
    return out


def covered(gate: Gate, vectors: list[int], q0: int = 0) -> set[Key]:
    """The windows that `vectors` holds, each with its start state (the state under its first vector) where
    that vector holds."""
    qs = trajectory(gate, vectors, q0)
    out: set[Key] = set()
    for i in range(len(vectors) - WINDOW + 1):
        w = tuple(vectors[i:i + WINDOW])
        out.add((qs[i] if gate.holds(w[0]) else None, *w))
    return out


# ---- 2. the covering stream ----------------------------------------------------------------------------------

def stream(gate: Gate) -> list[int]:
    """A covering stream: every key of needed() at least once, from the reset vector, as short as a closed
    walk can be. Node (c, u1, u2, u3): the last three vectors, c the state under u1 where u1 holds (else -1);
    an edge appends a vector and is the window (u1, u2, u3, v). Every edge is needed; a least-cost flow
    (networkx's network simplex) adds the fewest extra edges that balance each node's in- and out-degree,
    and Hierholzer's algorithm walks the result from the reset vector back to it."""
    import networkx as nx

    nv = gate.vectors
    r = gate.forcing(0)

    def after(node: tuple) -> int:
        c, u1 = node[0], node[1]
        return c if c >= 0 else gate.next(u1, 0)

    def succ(node: tuple, v: int) -> tuple:
        _, u1, u2, u3 = node
        q2 = gate.step(u1, u2, after(node))[1]
        return (q2 if gate.holds(u2) else -1, u2, u3, v)

    start = (-1, r, r, r)
    nodes, todo = {start}, [start]
    while todo:
        x = todo.pop()
        for v in range(nv):
            y = succ(x, v)
            if y not in nodes:
                nodes.add(y)
                todo.append(y)
    order = sorted(nodes)
    inflow = dict.fromkeys(order, 0)
    for x in order:
        for v in range(nv):
            inflow[succ(x, v)] += 1
    g = nx.DiGraph()
    for x in order:
        g.add_node(x, demand=nv - inflow[x])
    for x in order:
        for v in range(nv):
            y = succ(x, v)
            if y != x:
                g.add_edge(x, y, weight=1)
    _, flow = nx.network_simplex(g)
    adj = {x: list(range(nv - 1, -1, -1)) for x in order}     # popped from the end: 0 first
    for x in order:
        for y, f in sorted(flow[x].items()):
            adj[x] += [y[3]] * f
    walk, stack = [], [start]
    while stack:
        x = stack[-1]
        if adj[x]:
            stack.append(succ(x, adj[x].pop()))
        else:
            walk.append(stack.pop())
    walk.reverse()
    if walk[0] != start or any(adj.values()):
        raise HysteresisError(f"{gate.name}: the covering walk is not closed")
    return [r, r, r] + [n[3] for n in walk[1:]]


# ---- 3. Verilog ----------------------------------------------------------------------------------------------

@dataclass
class VerilogResult:
    cell: str
    steps: int
    checked: dict[int, int]                 # sequences checked, by length
    failed: dict[int, int]                  # sequences with a step that differs, by length
    first: list[str] = field(default_factory=list)  # the first differing steps, in words
    seconds: float = 0.0

    @property
    def problem(self) -> str | None:
        n = sum(self.failed.values())
        if not n:
            return None
        per = ", ".join(f"{self.failed[k]} of {self.checked[k]} of length {k}" for k in sorted(self.failed))
        return f"Verilog model differs from the reference model: {per}; first: {'; '.join(self.first[:3])}"


def verilog_plan(gate: Gate) -> tuple[list[int], list[int], list[tuple[int, tuple[int, ...]]]]:
    """The bench's vectors: for each start state and each sequence of WINDOW vectors, the forcing vector and
    the sequence (its prefixes are the shorter sequences). Returns (vectors, expected state a step, the
    runs as (start state, sequence))."""
    runs = [(s, seq) for s in (0, 1) for seq in itertools.product(range(gate.vectors), repeat=WINDOW)]
    vecs = []
    for s, seq in runs:
        vecs.append(gate.forcing(s))
        vecs.extend(seq)
    return vecs, trajectory(gate, vecs, 0), runs


def verilog_bench(gate: Gate, steps: int) -> str:
    n = len(gate.pins)
    ports = ", ".join(f".{p}(v[{n - 1 - i}])" for i, p in enumerate(gate.pins))
    return "\n".join([
        f"// Hysteresis bench of {gate.name}: written by clockless_bridge.hysteresis; do not edit.",
        "// Each step: the inputs that fall change first, those that rise change a half step later; Y is",
        "// written at the step's end, one character a line, then 'end'.",
        "`timescale 1ns/1ps",
        "module tb;",
        f"  reg [{n - 1}:0] mem [0:{steps - 1}];",
        f"  reg [{n - 1}:0] v;",
        "  wire y;",
        "  integer k, f;",
        f"  {gate.name} dut (.Y(y), {ports});",
        "  initial begin",
        '    $readmemb("vectors.mem", mem);',
        '    f = $fopen("y.txt", "w");',
        "    v = mem[0];",
        f"    for (k = 0; k < {steps}; k = k + 1) begin",
        "      v = v & mem[k];",
        f"      #{VERILOG_HALF_NS};",
        "      v = mem[k];",
        f"      #{VERILOG_HALF_NS};",
        '      $fwrite(f, "%b\\n", y);',
        "    end",
        '    $fwrite(f, "end\\n");',
        "    $fclose(f);",
        "    $finish;",
        "  end",
        "endmodule",
        "",
    ])


def read_levels(text: str, steps: int, where: str) -> list[str]:
    """The bench's output: `steps` lines of 0, 1, x or z, then 'end'."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[-1] != "end":
        raise HysteresisError(f"{where}: no 'end' line: the bench stopped early")
    got = lines[:-1]
    if len(got) != steps:
        raise HysteresisError(f"{where}: {len(got)} steps written, {steps} expected")
    for i, s in enumerate(got):
        if s not in ("0", "1", "x", "z"):
            raise HysteresisError(f"{where}: line {i + 1} reads {s!r}, not 0, 1, x or z")
    return got


def judge_verilog(gate: Gate, vecs: list[int], expected: list[int], runs: list, got: list[str]) -> VerilogResult:
    per = WINDOW + 1
    checked = {k: 2 * gate.vectors ** k for k in range(1, WINDOW + 1)}
    bad: dict[int, set] = defaultdict(set)
    first = []
    for r, (s, seq) in enumerate(runs):
        base = r * per
        if got[base] != str(s):
            first.append(f"the forcing vector {vecs[base]:0{len(gate.pins)}b} gives {got[base]}, not {s}")
            for k in range(1, WINDOW + 1):
                bad[k].add((s, seq[:k]))
            continue
        for j in range(1, WINDOW + 1):
            if got[base + j] != str(expected[base + j]):
                if len(first) < 5:
                    path = " ".join(f"{v:0{len(gate.pins)}b}" for v in seq[:j])
                    first.append(f"from {s}, {path}: Y = {got[base + j]}, the model says {expected[base + j]}")
                for k in range(j, WINDOW + 1):
                    bad[k].add((s, seq[:k]))
                break
    failed = {k: len(bad[k]) for k in bad if bad[k]}
    return VerilogResult(gate.name, len(vecs), checked, failed, first)


def run_verilog(gate: Gate, folder: Path, model: Path, path: str | None = None) -> VerilogResult:
    tools = require(["iverilog", "vvp"], path=path if path is not None else os.environ.get("PATH"))
    if not model.is_file():
        raise HysteresisError(f"{gate.name}: the Verilog model is missing: {model}")
    t0 = time.monotonic()
    vecs, expected, runs = verilog_plan(gate)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vectors.mem").write_text("".join(f"{v:0{len(gate.pins)}b}\n" for v in vecs))
    (folder / "tb.v").write_text(verilog_bench(gate, len(vecs)))
    out = folder / "y.txt"
    if out.exists():
        out.unlink()
    for cmd in ([tools["iverilog"], "-g2005", "-gspecify", "-o", "tb.vvp", "tb.v", str(model.resolve())],
                [tools["vvp"], "-n", "tb.vvp"]):
        p = subprocess.run(cmd, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / f"{Path(cmd[0]).name}.out").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise HysteresisError(f"{gate.name}: {Path(cmd[0]).name} exited {p.returncode}: "
                                  f"{(p.stdout + p.stderr).strip()[-400:]}")
    if not out.is_file():
        raise HysteresisError(f"{gate.name}: the bench wrote no {out}")
    res = judge_verilog(gate, vecs, expected, runs, read_levels(out.read_text(), len(vecs), str(out)))
    res.seconds = time.monotonic() - t0
    return res


# ---- 4. ngspice ----------------------------------------------------------------------------------------------

SAVED = ("YB", "Y")          # besides the inputs
# A stream runs in segments of SEGMENT_STEPS steps (each run also repeats the step before and the WINDOW - 1
# after, so that every window and the step into it lie in one run). ngspice evaluates a PWL source by scanning
# its points from the first at every evaluation: a 64,000-point PWL whose points all lie before the run's
# window makes 100 us of an RC deck 27.0 s against 5.0 s with 2 points (benches/pwl_scan/pwl_scan.py), so
# one run of TH34W2_1's 127,011 steps grows with the square of its length.
SEGMENT_STEPS = 4096


def segments(steps: int) -> list[tuple[int, int, int, int]]:
    """(first simulated step, end of simulated steps, first owned step, end of owned steps) of each run of a
    stream of `steps`: the owned steps tile the stream; each run adds the step before (its operating point)
    and the WINDOW - 1 after."""
    out = []
    for a in range(0, steps, SEGMENT_STEPS):
        b = min(steps, a + SEGMENT_STEPS)
        out.append((max(0, a - 1), min(steps, b + WINDOW - 1), a, b))
    return out


@dataclass
class SpiceResult:
    cell: str
    corner: str
    steps: int
    runs: int
    needed: int
    covered: int
    mismatches: list[str]                   # the first differing steps, in words
    mismatched_steps: int
    failed_pairs: int                       # needed pairs with a differing step
    raw_bytes: int = 0
    seconds: float = 0.0                    # of ngspice, over the runs

    @property
    def problem(self) -> str | None:
        parts = []
        if self.covered < self.needed:
            parts.append(f"{self.needed - self.covered} of {self.needed} pairs not covered")
        if self.mismatched_steps:
            parts.append(f"{self.mismatched_steps} of {self.steps} steps differ ({self.failed_pairs} pairs); "
                         f"first: {'; '.join(self.mismatches[:3])}")
        return "; ".join(parts) or None


def raw_bytes(gate: Gate, steps: int) -> int:
    """The samples a stream of `steps` saves over its runs: in each, one more than its steps (the operating
    point), of time, the inputs, YB and Y, 8 bytes each (the raw files' headers aside)."""
    cols = 1 + len(gate.pins) + len(SAVED)
    return sum((e - s + 1) * cols * 8 for s, e, _, _ in segments(steps))


def pwl(gate: Gate, vectors: list[int], vdd: float) -> dict[str, str]:
    ramp = dk.full_ramp_ns(SLEW_NS)
    out = {}
    for p in gate.pins:
        lv = [gate.level(v, p) for v in vectors]
        pts = [(0.0, lv[0] * vdd)]
        for k in range(1, len(vectors)):
            a, b = lv[k - 1], lv[k]
            if a and not b:
                t = k * STEP_NS + FALL_AT_NS
                pts += [(t, vdd), (t + ramp, 0.0)]
            elif b and not a:
                t = k * STEP_NS + RISE_AT_NS
                pts += [(t, 0.0), (t + ramp, vdd)]
        body = "\n".join("+ " + " ".join(f"{t:.4f}n {v:g}" for t, v in pts[i:i + 8]) for i in range(0, len(pts), 8))
        out[p] = body
    return out


def spice_deck(gate: Gate, corner: Corner, vectors: list[int], q0: int, netlist: Path, ports: tuple[str, ...],
               pdk_root: str, title: str = "") -> str:
    """A run of `vectors`: the operating point under vectors[0] in state q0 (.ic on Y and YB), then a step
    each."""
    need = {*gate.pins, "Y", "VDD", "VSS"}
    if set(ports) != need:
        raise HysteresisError(f"{netlist}: ports {' '.join(ports)}, expected {' '.join(sorted(need))}")
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/models"
    nodes = {p: p.lower() for p in gate.pins}
    nodes.update(Y="y", VDD="vdd", VSS="0")
    lines = [
        f"* hysteresis stream: {gate.name} at {corner.name} (mos_{corner.process}, {corner.temp_c:g} C, VDD "
        f"{corner.vdd:g} V), {len(vectors)} steps of {STEP_NS:g} ns{title}",
        "* Written by clockless_bridge.hysteresis (src/clockless_bridge/hysteresis.py); do not edit.",
        f"* Falling inputs start {FALL_AT_NS:g} ns into a step, rising ones {RISE_AT_NS:g} ns; ramps "
        f"{dk.full_ramp_ns(SLEW_NS) * 1000:.1f} ps (slew {SLEW_NS * 1000:g} ps, 20-80 %); load {LOAD_PF * 1000:g} fF.",
        "* .options interp keeps one sample a step (at each step's end), which write saves as binary raw.",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".include {netlist}",
        f".temp {corner.temp_c:g}",
        ".options interp",
        f"vdd vdd 0 {corner.vdd:g}",
    ]
    for p, body in pwl(gate, vectors, corner.vdd).items():
        lines += [f"v{p.lower()} {p.lower()} 0 pwl(", body, "+ )"]
    lines += [
        "x1 " + " ".join(nodes[p] for p in ports) + f" {gate.name}",
        f"cl y 0 {LOAD_PF:.6g}p",
        f".ic v(y)={q0 * corner.vdd:g} v(x1.yb)={(1 - q0) * corner.vdd:g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP_NS:g}n {len(vectors) * STEP_NS:.6g}n",
        "set filetype=binary",
        "write stream.raw " + " ".join(f"v({p.lower()})" for p in gate.pins) + " v(x1.yb) v(y)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_raw(data: bytes, names: list[str], points: int, where: str) -> list[tuple[float, ...]]:
    """The samples of an ngspice binary raw file with variables time and `names`, `points` of them."""
    mark = b"Binary:\n"
    i = data.find(mark)
    if i < 0:
        raise HysteresisError(f"{where}: no 'Binary:' line")
    head = data[:i].decode("ascii", "replace").splitlines()
    fields = {}
    for line in head:
        if ":" in line and not line.startswith(("\t", " ")):
            k, _, v = line.partition(":")
            fields[k.strip()] = v.strip()
    try:
        nvars, npts = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as e:
        raise HysteresisError(f"{where}: header without its variable or point count ({e})") from e
    if fields.get("Flags") != "real":
        raise HysteresisError(f"{where}: flags {fields.get('Flags')!r}, expected real")
    got = [ln.split()[1] for ln in head[head.index("Variables:") + 1:]] if "Variables:" in head else []
    want = ["time", *names]
    if got != want or nvars != len(want):
        raise HysteresisError(f"{where}: variables {got}, expected {want}")
    if npts != points:
        raise HysteresisError(f"{where}: {npts} points, expected {points}")
    body = data[i + len(mark):]
    if len(body) != npts * nvars * 8:
        raise HysteresisError(f"{where}: {len(body)} bytes of samples, expected {npts * nvars * 8}: truncated")
    vals = struct.unpack(f"<{npts * nvars}d", body)
    rows = [vals[k * nvars:(k + 1) * nvars] for k in range(npts)]
    for k, row in enumerate(rows):
        if not all(math.isfinite(x) for x in row):
            raise HysteresisError(f"{where}: sample {k} is not a number")
    return rows


def level(v: float, vdd: float) -> int | None:
    return 0 if v < LOW * vdd else (1 if v > HIGH * vdd else None)


def judge_spice(gate: Gate, corner: Corner, vectors: list[int], q0: int, rows: list[tuple[float, ...]],
                where: str) -> tuple[list[int], list[str]]:
    """A run's rows, 0 (t = 0, the operating point under vectors[0] in state q0) to len(vectors) (the end of
    each step), against the reference model. Returns the differing steps (0 = the operating point's step)
    and their words. An input that does not read as planned is no mismatch of the gate but a stream that
    was not applied: HysteresisError."""
    n = len(gate.pins)
    if len(rows) != len(vectors) + 1:
        raise HysteresisError(f"{where}: {len(rows)} samples, expected {len(vectors) + 1}")
    expected = trajectory(gate, vectors, q0)
    bad, words = [], []
    for k, row in enumerate(rows):
        t = row[0]
        if abs(t - k * STEP_NS * 1e-9) > 1e-3 * STEP_NS * 1e-9:
            raise HysteresisError(f"{where}: sample {k} at {t:.6g} s, expected {k * STEP_NS:g} ns")
        vec = vectors[max(0, k - 1)]
        for i, p in enumerate(gate.pins):
            if level(row[1 + i], corner.vdd) != gate.level(vec, p):
                raise HysteresisError(f"{where}: sample {k}: input {p} reads {row[1 + i]:.3f} V, the stream "
                                      f"has {gate.level(vec, p)}")
        want = q0 if k == 0 else expected[k - 1]
        y = row[1 + n + 1]
        if level(y, corner.vdd) != want:
            step = max(0, k - 1)
            if step not in bad:
                bad.append(step)
            if len(words) < 5:
                prev = vectors[max(0, k - 2)]
                words.append(f"step {step}, {prev:0{n}b} to {vec:0{n}b}: Y = {y:.3f} V, the model says {want}")
    return bad, words


def failed_pairs(gate: Gate, vectors: list[int], bad: list[int]) -> int:
    qs = trajectory(gate, vectors, 0)
    keys = set()
    for k in bad:
        for i in range(max(0, k - WINDOW + 1), min(k, len(vectors) - WINDOW) + 1):
            w = tuple(vectors[i:i + WINDOW])
            keys.add((qs[i] if gate.holds(w[0]) else None, *w))
    return len(keys)


@dataclass
class Segment:
    gate: Gate
    corner: Corner
    vectors: list[int]          # the whole stream
    start: int                  # the simulated steps: vectors[start:stop], the first at its operating point
    stop: int
    q0: int                     # the model's state at the end of step `start`
    run: rn.Run

    @property
    def steps(self) -> int:
        return self.stop - self.start


def check_size(gate: Gate, steps: int) -> int:
    """The bytes a stream of `steps` saves; HysteresisError past MAX_STREAM_BYTES (design review DR10)."""
    size = raw_bytes(gate, steps)
    if size > MAX_STREAM_BYTES:
        raise HysteresisError(f"{gate.name}: a stream of {steps} steps saves {size} bytes, over "
                              f"{MAX_STREAM_BYTES} (design review DR10)")
    return size


EXTRACTED = ROOT / "build" / "extracted"


@dataclass
class Plan:
    gate: Gate
    corner: Corner
    vectors: list[int]
    needed: int
    covered: int
    segments: list[Segment]


def plan_spice(gates: list[Gate], corners: list[Corner], root: Path, netlists: Path = EXTRACTED) -> list[Plan]:
    """One stream a gate and corner on netlists/CELL.spice, in runs of SEGMENT_STEPS, each deck in
    root/CELL/CORNER/sNNN. The stream of a gate is made once."""
    out = []
    for g in gates:
        netlist = netlists / f"{g.name}.spice"
        if not netlist.is_file():
            raise HysteresisError(f"{g.name}: {netlist} is missing: make extract CELLS={g.name}")
        ports = dk.subckt_ports(netlist.read_text(), g.name, str(netlist))
        vecs = stream(g)
        check_size(g, len(vecs))
        qs = trajectory(g, vecs, 0)
        need = needed(g)
        cov = len(covered(g, vecs) & need)
        for c in corners:
            segs = []
            for i, (a, b, _, _) in enumerate(segments(len(vecs))):
                deck = spice_deck(g, c, vecs[a:b], qs[a], netlist.resolve(), ports, rn.pdk_root(),
                                  f", steps {a} to {b - 1} of {len(vecs)}")
                segs.append(Segment(g, c, vecs, a, b, qs[a], rn.Run(root / g.name / c.name / f"s{i:03d}", deck)))
            out.append(Plan(g, c, vecs, len(need), cov, segs))
    return out


def run_segment(s: Segment, path: str | None = None) -> tuple[list[int], list[str], int, float]:
    """ngspice on a prepared run's folder (one thread), then its raw file judged: (the differing steps of
    the stream, their words, the raw file's bytes, ngspice seconds)."""
    try:
        secs = rn.execute([s.run.folder], 1, path)[s.run.folder]
    except rn.RunError as e:
        raise HysteresisError(str(e)) from e
    g, c = s.gate, s.corner
    where = f"{g.name} at {c.name}, steps {s.start} to {s.stop - 1}"
    raw = s.run.folder / "stream.raw"
    if not raw.is_file():
        raise HysteresisError(f"{where}: no {raw} (log {s.run.log})")
    data = raw.read_bytes()
    names = [f"v({p.lower()})" for p in g.pins] + ["v(x1.yb)", "v(y)"]
    vecs = s.vectors[s.start:s.stop]
    rows = read_raw(data, names, len(vecs) + 1, str(raw))
    bad, words = judge_spice(g, c, vecs, s.q0, rows, where)
    return [s.start + k for k in bad], [f"{where}: {w}" for w in words], len(data), secs


def collect(plan: Plan, done: list[tuple[list[int], list[str], int, float]]) -> SpiceResult:
    """A gate and corner's result from its runs' (in the order of plan.segments)."""
    bad = sorted({k for d in done for k in d[0]})
    words = [w for d in done for w in d[1]]
    return SpiceResult(plan.gate.name, plan.corner.name, len(plan.vectors), len(plan.segments), plan.needed,
                       plan.covered, words, len(bad), failed_pairs(plan.gate, plan.vectors, bad),
                       sum(d[2] for d in done), sum(d[3] for d in done))


# Costs for the pool's order only (longest first), from reports/hysteresis.md: ngspice about 15 ms a step
# (TH34W2_1, 22 devices), Icarus about 0.12 ms a step (TH34W2_1: 655,360 steps in 74 to 97 s).
def _cost(task: tuple) -> float:
    kind, item = task
    if kind == "spice":
        return item.steps * 15e-3
    return 2 * item.vectors ** WINDOW * (WINDOW + 1) * 0.12e-3


def run_all(gates: list[Gate], corners: list[Corner], root: Path, slots: int,
            path: str | None = None, out=None) -> tuple[list[VerilogResult], list[SpiceResult]]:
    """The Verilog runs and the streams' runs in one pool of `slots`, the longest first, each counted on
    `out` (stdout) as it ends, at least every tenth of the runs. Any that fails stops the run with every
    failure named."""
    from concurrent.futures import ThreadPoolExecutor

    require(["ngspice", "iverilog", "vvp"], path=path if path is not None else os.environ.get("PATH"))
    print(f"hysteresis: planning the covering streams of {' '.join(g.name for g in gates)} (a least-cost flow "
          "a gate)", file=out or sys.stdout, flush=True)
    plans = plan_spice(gates, corners, root)
    segs = [s for p in plans for s in p.segments]
    print(f"hysteresis: {len(segs) + len(gates)} runs planned: {len(segs)} stream segments, {len(gates)} Verilog",
          file=out or sys.stdout, flush=True)
    for s in segs:
        rn.prepare(s.run)
    tasks = [("spice", s) for s in segs] + [("verilog", g) for g in gates]
    tasks.sort(key=lambda t: -_cost(t))
    progress = rn.Progress("hysteresis", len(tasks), out=out)

    def one(task: tuple):
        kind, item = task
        try:
            if kind == "spice":
                return run_segment(item, path)
            model = ROOT / "cells" / item.name / f"{item.name}.v"
            return run_verilog(item, root / item.name / "verilog", model, path)
        except (HysteresisError, ToolError) as e:
            return e
        finally:
            progress.finished(f"{item.gate.name} {item.corner.name} {item.run.folder.name}"
                              if kind == "spice" else f"{item.name} Verilog")

    with ThreadPoolExecutor(max_workers=max(1, slots)) as pool:
        done = dict(zip((id(t[1]) for t in tasks), pool.map(one, tasks)))
    errors = [str(d) for d in done.values() if isinstance(d, Exception)]
    if errors:
        raise HysteresisError("\n".join(errors))
    verilog = [done[id(g)] for g in gates]
    spice = [collect(p, [done[id(s)] for s in p.segments]) for p in plans]
    return verilog, spice


# ---- 5. signoff/pending and the report -----------------------------------------------------------------------

def pending_rows(text: str) -> dict[str, str]:
    rows = {}
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, reason = s.partition(" ")
        rows[key] = reason.strip()
    return rows


def check_pending(problems: dict[str, str | None], rows: dict[str, str]) -> list[str]:
    """Each problem (key -> words, None for none) against the rows of signoff/pending: a problem without its
    row, and a row of a key that was run without a problem, are each an error."""
    errors = []
    for key, words in sorted(problems.items()):
        if words and key not in rows:
            errors.append(f"{key}: {words}; not in signoff/pending")
        if not words and key in rows:
            errors.append(f"{key}: nothing fails, but signoff/pending holds the row ({rows[key]}): remove it")
    return errors


def report(verilog: list[VerilogResult], spice: list[SpiceResult], run: str, minutes: float) -> str:
    lines = [
        "<!-- Generated by clockless_bridge.hysteresis (src/clockless_bridge/hysteresis.py); do not edit. -->",
        "",
        "# Hysteresis proof",
        "",
        f"Generated by {run}; do not edit. {minutes:.1f} min wall.",
        "",
        "Architecture section 7; design review DR4, DR8, DR10. Reference model: src/clockless_bridge/hysteresis.py "
        "(GATES: weights and threshold). A pair is a window of 4 input vectors, with its start state where its "
        "first vector holds (the state under that vector, after the falling inputs).",
        "",
        "## Verilog models (cells/CELL/CELL.v, Icarus with -gspecify)",
        "",
        "Every sequence of 1 to 4 vectors from both start states; the longest run from a forcing vector, its "
        "prefixes the shorter sequences.",
        "",
        "| cell | steps | length 1 | length 2 | length 3 | length 4 | differ | seconds |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for v in verilog:
        cells = [f"{v.checked[k]}" for k in range(1, WINDOW + 1)]
        lines.append(f"| {v.cell} | {v.steps} | " + " | ".join(cells) + f" | {sum(v.failed.values())} | {v.seconds:.1f} |")
    lines += [
        "",
        "## Extracted netlists (build/extracted/CELL.spice, ngspice)",
        "",
        f"Step {STEP_NS:g} ns: falling inputs at {FALL_AT_NS:g} ns, rising at {RISE_AT_NS:g} ns, slew "
        f"{SLEW_NS * 1000:g} ps, load {LOAD_PF * 1000:g} fF; Y read at the step's end (0 below {LOW:.0%}, 1 above "
        f"{HIGH:.0%} of VDD).",
        "",
        f"A stream runs in segments of {SEGMENT_STEPS} steps, each from the model's state at the step before "
        "it (.ic on Y and YB) and on to the last window that starts in it; 'runs' counts them, 'minutes' adds "
        "their ngspice time.",
        "",
        "| cell | corner | steps | runs | pairs needed | pairs covered | steps that differ | pairs that differ | stream MB | minutes |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for s in spice:
        lines.append(f"| {s.cell} | {s.corner} | {s.steps} | {s.runs} | {s.needed} | {s.covered} | "
                     f"{s.mismatched_steps} | {s.failed_pairs} | {s.raw_bytes / 1e6:.2f} | {s.seconds / 60:.1f} |")
    probs = [(f"{v.cell} Verilog", v.problem) for v in verilog if v.problem] + \
            [(f"{s.cell} at {s.corner}", s.problem) for s in spice if s.problem]
    lines += ["", "## Misses", ""]
    lines += [f"- {w}: {p}" for w, p in probs] or ["None: every pair covered, no step differs."]
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m clockless_bridge.hysteresis")
    ap.add_argument("cells", nargs="*", help=f"gates (default: every one of GATES: {' '.join(GATES)})")
    ap.add_argument("-j", type=int, default=rn.nproc(), help="slots of the pool (default: nproc)")
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--report", type=Path, default=ROOT / "build" / "hysteresis" / "report.md")
    ap.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    ap.add_argument("--run", default="`python -m clockless_bridge.hysteresis`",
                    help="the command that made the run, for the report (its commit is added)")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        unknown = [c for c in a.cells if c not in GATES]
        if unknown:
            raise HysteresisError(f"not a gate of GATES: {' '.join(unknown)}")
        bad = [c for c in a.corners if c not in CORNERS]
        if bad:
            raise HysteresisError(f"unknown corner: {' '.join(bad)}")
        gates = [GATES[c] for c in (a.cells or GATES)]
        if not a.pending.is_file():
            raise HysteresisError(f"{a.pending} is missing")
        rows = pending_rows(a.pending.read_text())
        root = ROOT / "build" / "hysteresis"
        verilog, spice = run_all(gates, [CORNERS[c] for c in a.corners], root, a.j)
        for v in verilog:
            print(f"hysteresis: {v.cell} Verilog: {v.steps} steps, sequences of length 1-4 "
                  f"{'/'.join(str(v.checked[k]) for k in range(1, WINDOW + 1))}, "
                  f"{sum(v.failed.values())} differ, {v.seconds:.1f} s", flush=True)
        for s in spice:
            print(f"hysteresis: {s.cell} at {s.corner}: {s.steps} steps in {s.runs} runs, pairs {s.covered} of "
                  f"{s.needed} covered, "
                  f"{s.mismatched_steps} steps differ, stream {s.raw_bytes / 1e6:.2f} MB, {s.seconds / 60:.1f} min "
                  "of ngspice",
                  flush=True)
    except (HysteresisError, ToolError, rn.RunError) as e:
        print(f"hysteresis: {e}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - t0) / 60
    try:
        head = commit()
    except CompareError as e:
        print(f"hysteresis: {e}", file=sys.stderr)
        return 1
    run = f"{a.run} on the commit {head} (git rev-parse --short HEAD; -dirty: the tree had uncommitted changes)"
    a.report.parent.mkdir(parents=True, exist_ok=True)
    a.report.write_text(report(verilog, spice, run, minutes))
    print(f"hysteresis: wrote {a.report} ({minutes:.1f} min)")
    problems = {f"{PENDING_PREFIX}:{v.cell}:verilog": v.problem for v in verilog}
    problems.update({f"{PENDING_PREFIX}:{s.cell}:{s.corner}": s.problem for s in spice})
    errors = check_pending(problems, rows)
    for k, w in sorted(problems.items()):
        if w and k in rows:
            print(f"hysteresis: listed miss {k}: {w}")
    for e in errors:
        print(f"hysteresis: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
