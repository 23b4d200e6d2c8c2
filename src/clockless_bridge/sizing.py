"""Sizing sweep of the static TH22 gate (TH22_1): 18 schematic points and the drawn 18-device reference,
simulated with ngspice at tt and ss, two loads each; writes reports/sizing_TH22_1.md and picks a point.

    python -m clockless_bridge.sizing [-j N] [--build build/sizing] [--report reports/sizing_TH22_1.md]

Each point is a subcircuit netlist (ports A B Y VDD VSS, X-instances of the kit's sg13_lv_nmos /
sg13_lv_pmos) under build/sizing/; each point and corner is one deck (benches/sizing/TH22_bench.sp, both
loads) run by `ngspice -b` in its own folder build/sizing/<point>_<corner>/ with the kit's .spiceinit.
The runs go through one pool of nproc slots (-j lowers it); build/sizing/runs.txt holds the same
runs, one shell command a line (GNU parallel can run it). Anything that fails raises SizingError naming
the run folder and the measurement; the command line then exits non-zero.
"""

from __future__ import annotations

import argparse
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from clockless_bridge.characterise.run import RunError, execute, nproc, parse, pdk_root, spiceinit
from clockless_bridge.template import ROOT, Template, TemplateError
from clockless_bridge.tools import ToolError, require

# ---------------------------------------------------------------------------------------------------------
# Data of the sweep.

L_UM = 0.13                        # every device: Gat.a1 / Gat.a2 (spec/cells.md, sizing rules)
INV_N_UM, INV_P_UM = 0.74, 1.12    # output inverter = the kit's sg13g2_inv_1 (its XN0 / XP0)
WS_UM = (0.42, 0.58, 0.74)         # Set NMOS width, both Set devices
WR_UM = (0.60, 0.86, 1.12)         # Reset PMOS width, both Reset devices
REF_CDL = ROOT / "benches" / "sizing" / "TH22_ref18.cdl"
BENCH = ROOT / "benches" / "sizing" / "TH22_bench.sp"
REPORT = ROOT / "reports" / "sizing_TH22_1.md"
BUILD = ROOT / "build" / "sizing"
PORTS = ("A", "B", "Y", "VDD", "VSS")


@dataclass(frozen=True)
class Topology:
    name: str
    columns: int
    gates: tuple[str, ...]          # gate of each column of the strip, left to right
    gaps: tuple[str, ...]           # the template's gap between each two columns
    routes: bool
    why: str
    breaks: int = 0                 # diffusion breaks the plan needs, each in place of a contacted node


# The strip plan of each topology. Width = 2 gap.end + columns Gat.a1 + inner gaps + 2 edge.pactiv, plus
# (2 gap.end + Act.b - gap.contacted) for each diffusion break.
TOPOLOGIES = {
    "ref18": Topology(
        "ref18", 9, ("YB", "A", "Y", "Y", "B", "B", "A", "A", "B"),
        ("gap.two_pads", "gap.plain", "gap.contacted", "gap.plain", "gap.contacted", "gap.plain",
         "gap.contacted", "gap.plain"),
        True, "drawn: 10 sites at commit 084df76 (cells/TH22_1/layout.py of that commit)"),
    "3dev": Topology(
        "3dev", 6, ("YB", "B", "A", "Y", "A", "B"),
        ("gap.contacted", "gap.one_pad", "gap.contacted", "gap.contacted", "gap.contacted"),
        False, "no plan drawn: in one strip its one YB node lies between the Set and Hold columns of both A "
               "and B, and joining its NMOS and PMOS contacts in Metal1 cuts the channel that A, B and Y must "
               "cross (spec/cells.md, TH22_1); the sites are a lower bound, with one diffusion break",
        breaks=1),
    "pairs": Topology(
        "pairs", 7, ("YB", "A", "Y", "Y", "B", "B", "A"),
        ("gap.contacted", "gap.one_pad", "gap.contacted", "gap.plain", "gap.contacted", "gap.one_pad"),
        True, "drawn: cells/TH22_1/layout.py, Metal1 and two channel tracks (spec/cells.md, TH22_1)"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str        # section of cornerMOSlv.lib
    temp_c: float
    vdd: float


CORNERS = (Corner("tt", "mos_tt", 27, 1.2), Corner("ss", "mos_ss", 125, 1.08))
LOADS_FF = (4, 20)

# Input edges (start of the driver's PWL edge, ns) and the measurements each gives: these times must match
# the PWL sources of benches/sizing/TH22_bench.sp (tests/test_sizing.py checks one edge against waveforms).
EDGE_SPACING_NS = 2.0
TSTOP_NS = 17.0
TSTEP = "7p"                   # tran step and its upper bound (1p moves delays < 0.5 %, slews < 1.5 %)
MAX_POINTS = 3000              # time points a run: the sweep's runs stay below it
ENERGY_WINDOW_NS = (0.9, 8.9)  # before B rises (1 ns) to after Y settled low with A last (7 ns)
# name: (pin that switched last, Y edge, edge start ns)
DELAYS = {
    "d_ra": ("a", "rise", 3.0),
    "d_fa": ("a", "fall", 7.0),
    "d_rb": ("b", "rise", 11.0),
    "d_fb": ("b", "fall", 15.0),
}
SLEWS = {"s_ra": ("rise", 3.0), "s_fa": ("fall", 7.0), "s_rb": ("rise", 11.0), "s_fb": ("fall", 15.0)}

# The bound first stated (spec/cells.md): no point of 8 sites meets it, so it is reported, not picked by.
FIRST_BOUND = 1.10
CRITERION = (
    "Among the points whose topology has a drawn plan, take the least sites; then the least worst slower "
    "edge, that is the greatest ratio of max(rise, fall) to the reference's over both loads (4 fF, 20 fF) "
    "and both corners (tt, ss), compared at 0.001; then the least energy a cycle at tt, 27 C, 4 fF "
    "(compared at 0.01 fJ); then the least summed input gate width (A + B); then the first in sweep order. "
    "If no point has a drawn plan, the sweep fails. The column 'within 1.10' tells whether the slower edge "
    f"is at most {FIRST_BOUND:.2f} x the reference's everywhere (the bound stated first; no 8-site point "
    "meets it).")


class SizingError(Exception):
    """A run, a measurement or the pick failed."""


# ---------------------------------------------------------------------------------------------------------
# Netlists.

@dataclass(frozen=True)
class Point:
    name: str
    topology: str
    ws: float | None       # um; None for the reference (two parallel stacks of 0.74 um, see the CDL)
    wr: float | None

    @property
    def subckt(self) -> str:
        return f"TH22_{self.name}"


REFERENCE = Point("ref18", "ref18", None, None)


def points() -> list[Point]:
    """The reference first, then the 18 points in sweep order."""
    out = [REFERENCE]
    for topo in ("3dev", "pairs"):
        for ws in WS_UM:
            for wr in WR_UM:
                out.append(Point(f"{topo}_s{round(ws * 100):03d}_r{round(wr * 100):03d}", topo, ws, wr))
    return out


def _dev(name: str, d: str, g: str, s: str, b: str, w: float) -> str:
    model = "sg13_lv_nmos" if b == "VSS" else "sg13_lv_pmos"
    return f"X{name} {d} {g} {s} {b} {model} w={w:.2f}u l={L_UM:.2f}u ng=1 m=1"


def netlist(p: Point, hold_um: float) -> str:
    """Subcircuit netlist of a sweep point (not the reference)."""
    ws, wr, h = p.ws, p.wr, hold_um
    head = [f"* {p.subckt}: TH22 sizing point, topology {p.topology}, Set NMOS {ws:.2f} um, Reset PMOS "
            f"{wr:.2f} um, Hold {h:.2f} um, inverter {INV_N_UM:.2f} / {INV_P_UM:.2f} um, L {L_UM:.2f} um.",
            "* Written by clockless_bridge.sizing; do not edit.",
            f".SUBCKT {p.subckt} {' '.join(PORTS)}",
            "* Set: A.B (B at the rail); Reset: A'.B'"]
    body = [_dev("MN1", "n1", "B", "VSS", "VSS", ws), _dev("MN2", "YB", "A", "n1", "VSS", ws),
            _dev("MP1", "p1", "B", "VDD", "VDD", wr), _dev("MP2", "YB", "A", "p1", "VDD", wr)]
    if p.topology == "3dev":
        body += ["* Hold1: (A + B).Y; Hold0: (A' + B').Y'",
                 _dev("MN3", "YB", "Y", "m", "VSS", h), _dev("MN4", "m", "A", "VSS", "VSS", h),
                 _dev("MN5", "m", "B", "VSS", "VSS", h),
                 _dev("MP3", "YB", "Y", "q", "VDD", h), _dev("MP4", "q", "A", "VDD", "VDD", h),
                 _dev("MP5", "q", "B", "VDD", "VDD", h)]
    elif p.topology == "pairs":
        body += ["* Hold1: A.Y + B.Y (two series pairs); Hold0: A'.Y' + B'.Y'",
                 _dev("MN3", "YB", "Y", "m1", "VSS", h), _dev("MN4", "m1", "A", "VSS", "VSS", h),
                 _dev("MN5", "YB", "Y", "m2", "VSS", h), _dev("MN6", "m2", "B", "VSS", "VSS", h),
                 _dev("MP3", "YB", "Y", "q1", "VDD", h), _dev("MP4", "q1", "A", "VDD", "VDD", h),
                 _dev("MP5", "YB", "Y", "q2", "VDD", h), _dev("MP6", "q2", "B", "VDD", "VDD", h)]
    else:
        raise SizingError(f"{p.name}: unknown topology {p.topology!r}")
    body += ["* output inverter (= sg13g2_inv_1)",
             _dev("MNI", "Y", "YB", "VSS", "VSS", INV_N_UM), _dev("MPI", "Y", "YB", "VDD", "VDD", INV_P_UM)]
    return "\n".join(head + body + [f".ENDS {p.subckt}", ""])


def convert_cdl(text: str, subckt: str) -> str:
    """The reference CDL in a form ngspice reads: M lines become X lines, the `$ ...` tails go, and the
    subcircuit takes the name `subckt`."""
    out = [f"* {subckt}: {REF_CDL.relative_to(ROOT)} converted by clockless_bridge.sizing "
           "(M -> X, '$' comments dropped); do not edit."]
    names = set()
    for raw in text.splitlines():
        if not raw.strip() or raw.startswith("*"):
            out.append(raw.rstrip())
            continue
        line = raw.split("$", 1)[0].rstrip()
        head = line.split()[0].upper()
        if head == ".SUBCKT":
            names.add(line.split()[1])
            line = " ".join([".SUBCKT", subckt] + line.split()[2:])
        elif head == ".ENDS":
            line = f".ENDS {subckt}"
        elif head.startswith("M"):
            line = "X" + line
        else:
            raise SizingError(f"{REF_CDL}: unexpected line {raw!r}")
        out.append(line)
    if len(names) != 1:
        raise SizingError(f"{REF_CDL}: expected one .SUBCKT, found {len(names)}")
    return "\n".join(out) + "\n"


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w_um: float


def devices(text: str, where: str) -> list[Device]:
    """The X devices of a subcircuit netlist, checking its ports."""
    out = []
    ports = None
    for line in text.splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].upper() == ".SUBCKT":
            ports = tuple(f[2:])
        elif f[0][0] in "Xx":
            params = dict(kv.split("=", 1) for kv in f[6:])
            w = params.get("w", "")
            if f[5] not in ("sg13_lv_nmos", "sg13_lv_pmos") or not w.endswith("u"):
                raise SizingError(f"{where}: unexpected device line {line!r}")
            out.append(Device(f[0], f[1], f[2], f[3], f[4], f[5], float(w[:-1])))
    if ports != PORTS:
        raise SizingError(f"{where}: ports {ports}, expected {' '.join(PORTS)}")
    return out


def strip_width_nm(topo: Topology, t: Template) -> int:
    if len(topo.gates) != topo.columns or len(topo.gaps) != topo.columns - 1:
        raise SizingError(f"topology {topo.name}: {topo.columns} columns, {len(topo.gates)} gates, "
                          f"{len(topo.gaps)} inner gaps")
    brk = 2 * t.nm("gap.end") + t.nm("Act.b") - t.nm("gap.contacted")
    return (2 * t.nm("gap.end") + topo.columns * t.nm("Gat.a1") + sum(t.nm(g) for g in topo.gaps)
            + 2 * t.nm("edge.pactiv") + topo.breaks * brk)


def sites(topo: Topology, t: Template) -> int:
    return math.ceil(strip_width_nm(topo, t) / t.nm("row.site"))


# ---------------------------------------------------------------------------------------------------------
# Decks and measurements.

def meas_delay(name: str, pin: str, out: str, edge: str, td_ns: float, vdd: float) -> str:
    """50 % VDD from `pin` to `out`, both switching the same way (`edge` of out), after td."""
    v = f"{vdd / 2:.4g}"
    return (f".meas tran {name} trig v({pin}) val={v} {edge}=1 td={td_ns:g}n "
            f"targ v({out}) val={v} {edge}=1 td={td_ns:g}n")


def meas_slew(name: str, out: str, edge: str, td_ns: float, vdd: float) -> str:
    """20-80 % VDD of `out` on its `edge`, after td."""
    lo, hi = f"{0.2 * vdd:.4g}", f"{0.8 * vdd:.4g}"
    a, b = (lo, hi) if edge == "rise" else (hi, lo)
    return f".meas tran {name} trig v({out}) val={a} {edge}=1 td={td_ns:g}n targ v({out}) val={b} {edge}=1 td={td_ns:g}n"


def measures(vdd: float) -> str:
    lines = []
    for load in LOADS_FF:
        lines.append(f"* load {load} fF")
        for key, (pin, edge, t0) in DELAYS.items():
            lines.append(meas_delay(f"{key}_{load}", f"{pin}{load}", f"y{load}", edge, t0, vdd))
        for key, (edge, t0) in SLEWS.items():
            lines.append(meas_slew(f"{key}_{load}", f"y{load}", edge, t0, vdd))
        t0, t1 = ENERGY_WINDOW_NS
        lines.append(f".meas tran q_{load} integ i(vdut{load}) from={t0:g}n to={t1:g}n")
        lines.append(f".meas tran e_{load} param='-q_{load}*{vdd:g}*1e15'")
    return "\n".join(lines)


def measure_names() -> dict[str, str]:
    """Each measurement of a deck and its kind: 'trig' (trig/targ), 'integ' or 'param'."""
    out = {}
    for load in LOADS_FF:
        for key in (*DELAYS, *SLEWS):
            out[f"{key}_{load}"] = "trig"
        out[f"q_{load}"] = "integ"
        out[f"e_{load}"] = "param"
    return out


def fill(template: str, values: dict[str, str], where: str) -> str:
    for k, v in values.items():
        template = template.replace(f"@{k}@", v)
    left = sorted(set(re.findall(r"@[A-Z_]+@", template)))
    if left:
        raise SizingError(f"{where}: unfilled placeholders {', '.join(left)}")
    return template


def deck(p: Point, c: Corner, netlist_path: Path, wrdata: str = "") -> str:
    return fill(BENCH.read_text(), {
        "POINT": p.name, "CORNER": c.name, "MOSLIB": c.lib, "TEMP": f"{c.temp_c:g}", "VDD": f"{c.vdd:g}",
        "PDK_ROOT": pdk_root(), "DUT_NETLIST": str(netlist_path), "SUBCKT": p.subckt,
        "MEASURES": measures(c.vdd), "TSTEP": TSTEP, "WRDATA": wrdata}, str(BENCH))


WRDATA = "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt v(a4) v(b4) v(y4) v(a20) v(b20) v(y20)"


@dataclass
class Run:
    point: Point | None
    corner: Corner | None
    folder: Path

    @property
    def log(self) -> Path:
        return self.folder / "ngspice.log"


def write_run(p: Point, c: Corner, build: Path, netlist_path: Path, wrdata: str = "") -> Run:
    folder = build / f"{p.name}_{c.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    src = spiceinit()
    if not src.is_file():
        raise SizingError(f"{folder}: the kit's .spiceinit is missing: {src}")
    shutil.copy(src, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(p, c, netlist_path, wrdata))
    return Run(p, c, folder)


def command(r: Run) -> str:
    """The shell command of one run, as written to runs.txt."""
    return (f"cd {shlex.quote(str(r.folder))} && PDK_ROOT={shlex.quote(pdk_root())} PDK=ihp-sg13g2 "
            "ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null")


def run_all(runs: list[Run], slots: int | None = None, path: str | None = None) -> None:
    """Every deck (already written) in one pool of `slots` (nproc by default); SizingError naming
    each run whose ngspice exited non-zero. No time limit: the pool is bounded by count only."""
    try:
        execute([r.folder for r in runs], max(1, slots or nproc()), path)
    except RunError as e:
        raise SizingError(str(e)) from e


def parse_log(text: str, where: str, kinds: dict[str, str] | None = None) -> tuple[dict[str, float], int]:
    """The measurements of one run's ngspice output and its count of time points. SizingError naming
    `where` and the measurement when one failed, is absent, appears twice or its line is garbled.
    `kinds` (name: 'trig', 'integ' or 'param') defaults to those of the bench, whose values are also
    checked to be plausible."""
    bench = kinds is None
    kinds = measure_names() if kinds is None else kinds
    shapes = {"trig": "trig", "integ": "range", "param": "find"}
    try:
        found, npts = parse(text, {k: shapes[v] for k, v in kinds.items()}, where, MAX_POINTS)
    except RunError as e:
        raise SizingError(str(e)) from e
    if npts >= MAX_POINTS:      # the sweep keeps its runs below MAX_POINTS: 3,000 fails here
        raise SizingError(f"{where}: {npts} time points, limit {MAX_POINTS}")
    if not bench:
        return found, npts
    for name, kind in kinds.items():
        v = found[name]
        if kind == "trig" and not 0 < v < (EDGE_SPACING_NS - 0.5) * 1e-9:
            raise SizingError(f"{where}: measurement {name} = {v:g} s lies outside (0, "
                              f"{EDGE_SPACING_NS - 0.5:g} ns): Y did not follow its input")
        if kind == "param" and not v > 0:
            raise SizingError(f"{where}: measurement {name} = {v:g} fJ is not positive")
    return found, npts


@dataclass(frozen=True)
class Figures:
    """One corner and load of one point: ps and fJ."""
    rise: float
    fall: float
    slew_rise: float
    slew_fall: float
    energy: float

    @property
    def slower(self) -> float:
        return max(self.rise, self.fall)


def figures(meas: dict[str, float], load: int) -> Figures:
    g = lambda k: meas[f"{k}_{load}"]   # noqa: E731
    return Figures(rise=max(g("d_ra"), g("d_rb")) * 1e12, fall=max(g("d_fa"), g("d_fb")) * 1e12,
                   slew_rise=max(g("s_ra"), g("s_rb")) * 1e12, slew_fall=max(g("s_fa"), g("s_fb")) * 1e12,
                   energy=g("e"))


def read_run(r: Run) -> tuple[dict[tuple[str, int], Figures], int, dict[str, float]]:
    if not r.log.is_file():
        raise SizingError(f"{r.folder}: no ngspice output ({r.log})")
    meas, npts = parse_log(r.log.read_text(errors="replace"), str(r.folder))
    return {(r.corner.name, load): figures(meas, load) for load in LOADS_FF}, npts, meas


# ---------------------------------------------------------------------------------------------------------
# Rows and the pick.

@dataclass
class Row:
    name: str
    topology: str
    routes: bool
    sites: int
    gate_a: float                 # um
    gate_b: float                 # um
    figures: dict[tuple[str, int], Figures] = field(default_factory=dict)
    ws: float | None = None
    wr: float | None = None
    devices: int = 0
    width_um: float = 0.0
    order: int = 0


KEYS = [(c.name, load) for c in CORNERS for load in LOADS_FF]


def worst(row: Row, reference: Row) -> tuple[float, tuple[str, int]]:
    """The greatest ratio of the row's slower edge to the reference's, and where (corner, load)."""
    out = []
    for k in KEYS:
        for r in (row, reference):
            if k not in r.figures:
                raise SizingError(f"{r.name}: no figures at {k[0]} {k[1]} fF")
        out.append((row.figures[k].slower / reference.figures[k].slower, k))
    return max(out)


def within_first_bound(row: Row, reference: Row) -> bool:
    return all(row.figures[k].slower <= FIRST_BOUND * reference.figures[k].slower for k in KEYS)


def qualifies(row: Row, reference: Row) -> tuple[bool, str]:
    ratio, (corner, load) = worst(row, reference)
    where = f"worst slower edge {ratio:.3f} x the reference's, at {corner} {load} fF"
    if not row.routes:
        return False, f"no drawn plan ({where})"
    return True, where


def pick(rows: list[Row], reference: Row) -> Row:
    """The chosen point by CRITERION; SizingError when no point has a drawn plan."""
    ok = [r for r in rows if qualifies(r, reference)[0]]
    if not ok:
        why = "; ".join(f"{r.name}: {qualifies(r, reference)[1]}" for r in rows)
        raise SizingError(f"no point qualifies (no topology with a drawn plan): {why}")
    return min(ok, key=lambda r: (r.sites, round(worst(r, reference)[0], 3),
                                  round(r.figures[("tt", 4)].energy, 2), round(r.gate_a + r.gate_b, 6), r.order))


# ---------------------------------------------------------------------------------------------------------
# The sweep and the report.

def git_commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise SizingError(f"cannot read the commit: {e}") from e
    return head + ("+dirty" if dirty else "")


def ngspice_version(ngspice: str) -> str:
    out = subprocess.run([ngspice, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    for line in out.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise SizingError(f"{ngspice} -v: no version line in {out!r}")


@dataclass
class Sweep:
    rows: list[Row]
    reference: Row
    runs: int
    npts: tuple[int, int]
    slots: int
    seconds: float
    version: str
    commit: str


def sweep(build: Path = BUILD, slots: int | None = None, t: Template | None = None) -> Sweep:
    ngspice = require(["ngspice"])["ngspice"]
    t = t or Template()
    hold = t.um("hold.w")
    build.mkdir(parents=True, exist_ok=True)
    nets = build / "netlists"
    nets.mkdir(exist_ok=True)
    rows, runs = [], []
    for i, p in enumerate(points()):
        if p is REFERENCE:
            text = convert_cdl(REF_CDL.read_text(), p.subckt)
        else:
            text = netlist(p, hold)
        path = nets / f"{p.subckt}.sp"
        path.write_text(text)
        devs = devices(text, str(path))
        topo = TOPOLOGIES[p.topology]
        if len(devs) != 2 * topo.columns:
            raise SizingError(f"{path}: {len(devs)} devices, the strip plan of {topo.name} holds "
                              f"{2 * topo.columns}")
        for pin in ("A", "B"):
            n = sum(d.g == pin for d in devs)
            if n != 2 * topo.gates.count(pin):
                raise SizingError(f"{path}: {n} devices gated by {pin}, the strip plan has "
                                  f"{topo.gates.count(pin)} columns of {pin}")
        rows.append(Row(name=p.name, topology=p.topology, routes=topo.routes, sites=sites(topo, t),
                        gate_a=sum(d.w_um for d in devs if d.g == "A"),
                        gate_b=sum(d.w_um for d in devs if d.g == "B"),
                        ws=p.ws, wr=p.wr, devices=len(devs), width_um=strip_width_nm(topo, t) / 1000, order=i))
        for c in CORNERS:
            runs.append(write_run(p, c, build, path))
    (build / "runs.txt").write_text("".join(command(r) + "\n" for r in runs))
    slots = min(slots or nproc(), nproc())
    t0 = time.monotonic()
    run_all(runs, slots)
    seconds = time.monotonic() - t0
    by_name = {r.name: r for r in rows}
    counts = []
    for r in runs:
        figs, npts, _ = read_run(r)
        by_name[r.point.name].figures.update(figs)
        counts.append(npts)
    for row in rows:
        missing = [f"{c} {l} fF" for c, l in KEYS if (c, l) not in row.figures]
        if missing:
            raise SizingError(f"{row.name}: no figures at {', '.join(missing)}")
    return Sweep(rows=rows[1:], reference=rows[0], runs=len(runs), npts=(min(counts), max(counts)),
                 slots=slots, seconds=seconds, version=ngspice_version(ngspice), commit=git_commit())


def _w(row: Row) -> tuple[str, str]:
    if row.ws is None:      # benches/sizing/TH22_ref18.cdl: MN1-MN4 0.74 um, MP1-MP4 1.12 um, two stacks each
        return "2 x 0.74", "2 x 1.12"
    return f"{row.ws:.2f}", f"{row.wr:.2f}"


def _table(s: Sweep, corner: Corner) -> list[str]:
    head = ["point", "topology", "wS um", "wR um", "devices", "gate A um", "gate B um", "sites", "width um",
            "routes"]
    for load in LOADS_FF:
        head += [f"{load} fF rise ps", f"{load} fF fall ps", f"{load} fF rise slew ps",
                 f"{load} fF fall slew ps", f"{load} fF energy fJ", f"{load} fF slower % ref"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in [s.reference] + s.rows:
        ws, wr = _w(row)
        cells = [row.name, row.topology, ws, wr, str(row.devices), f"{row.gate_a:.2f}", f"{row.gate_b:.2f}",
                 str(row.sites), f"{row.width_um:.2f}", "yes" if row.routes else "no"]
        for load in LOADS_FF:
            f, ref = row.figures[(corner.name, load)], s.reference.figures[(corner.name, load)]
            cells += [f"{f.rise:.1f}", f"{f.fall:.1f}", f"{f.slew_rise:.1f}", f"{f.slew_fall:.1f}",
                      f"{f.energy:.2f}", f"{100 * f.slower / ref.slower:.1f}"]
        out.append("| " + " | ".join(cells) + " |")
    return out


def report(s: Sweep, chosen: Row | None, failure: str | None, t: Template) -> str:
    lo, hi = ENERGY_WINDOW_NS
    out = [
        "<!-- Generated by `make sizing` (python -m clockless_bridge.sizing); do not edit. -->",
        "",
        "# TH22 sizing sweep (TH22_1)",
        "",
        f"Generated by `make sizing` (python -m clockless_bridge.sizing); do not edit. Commit {s.commit} "
        "(git rev-parse --short HEAD; +dirty: the tree had uncommitted changes).",
        f"Simulator: {s.version} (`ngspice -v`), the kit's PSP 103.6 models through its .spiceinit (OSDI), "
        "PDK=ihp-sg13g2.",
        f"Runs: {s.runs} ({1 + len(s.rows)} decks x {len(CORNERS)} corners, both loads in each deck), one pool "
        f"of {s.slots} slots, {s.seconds:.1f} s wall. Time points a run: {s.npts[0]} to {s.npts[1]} "
        f"(tran step and its bound {TSTEP}s over 0 to {TSTOP_NS:g} ns; limit {MAX_POINTS}).",
        "",
        "- Bench: benches/sizing/TH22_bench.sp. Each input pin driven by the kit's sg13g2_inv_1, itself driven "
        "by an ideal PWL source with 100 ps edges; two copies of the gate, Y loaded with 4 fF and 20 fF, each "
        "with its own drivers and its own supply vdut. Input edges every "
        f"{EDGE_SPACING_NS:g} ns: B rises, A rises (A last: Y rises), B falls, A falls (A last: Y falls), "
        "A rises, B rises (B last: Y rises), A falls, B falls (B last: Y falls).",
        "- Corners (cornerMOSlv.lib): " + "; ".join(f"{c.name} = {c.lib}, {c.temp_c:g} C, VDD {c.vdd:g} V"
                                                  for c in CORNERS) + ".",
        "- rise, fall (ps): 50 % VDD from the pin that switched last to Y, the slower of A last and B last. "
        "rise slew, fall slew (ps): 20-80 % VDD of Y, the slower of A last and B last. energy (fJ): "
        f"-VDD x the charge through vdut from {lo:g} to {hi:g} ns, one full cycle (B rises, A rises, "
        "B falls, A falls). slower % ref: max(rise, fall) over the reference's at the same corner and load.",
        "- Gate width A, B (um): the summed W of the devices whose gate is A, and B. Set and Reset devices "
        f"wS, wR; Hold devices {t.um('hold.w'):.2f} um (spec/template.toml hold.w); inverter "
        f"{INV_N_UM:.2f} / {INV_P_UM:.2f} um (sg13g2_inv_1); L {L_UM:.2f} um. The reference (ref18): "
        "benches/sizing/TH22_ref18.cdl, Set and Reset as two parallel stacks of 0.74 / 1.12 um.",
        f"- Sites: strip width = 2 gap.end ({t.um('gap.end'):g} um) + columns x Gat.a1 ({t.um('Gat.a1'):g} um) "
        f"+ inner gaps + 2 edge.pactiv ({t.um('edge.pactiv'):g} um) + 0.51 um a diffusion break (2 gap.end + "
        f"Act.b - gap.contacted), sites = ceil(width / row.site "
        f"{t.um('row.site'):g} um); all from spec/template.toml.",
        "",
        "| topology | devices | columns (gates) | inner gaps | width um | sites | routes |",
        "|---|---|---|---|---|---|---|",
    ]
    for topo in TOPOLOGIES.values():
        gaps = ", ".join(f"{g} {t.um(g):g}" for g in topo.gaps)
        out.append(f"| {topo.name} | {2 * topo.columns} | {topo.columns} ({' '.join(topo.gates)}) | {gaps} | "
                   f"{strip_width_nm(topo, t) / 1000:.2f} | {sites(topo, t)} | {topo.why} |")
    out += ["", "## Criterion", "", CRITERION, "",
            f"| point | sites | energy tt 4 fF fJ | gate A + B um | within {FIRST_BOUND:.2f} | verdict |",
            "|---|---|---|---|---|---|"]
    for row in s.rows:
        out.append(f"| {row.name} | {row.sites} | {row.figures[('tt', 4)].energy:.2f} | "
                   f"{row.gate_a + row.gate_b:.2f} | {'yes' if within_first_bound(row, s.reference) else 'no'} | "
                   f"{qualifies(row, s.reference)[1]} |")
    out += ["", "## Chosen point", ""]
    ref = s.reference
    if chosen is None:
        near = min((r for r in s.rows if r.routes), key=lambda r: worst(r, ref)[0], default=None)
        out += [f"None: no point qualifies, and `make sizing` fails. The nearest routing point is "
                f"{near.name} (slower edge at most {worst(near, ref)[0]:.3f} x the reference's), below beside "
                "the reference; it is not chosen." if near else "None: no point qualifies, and none routes.", ""]
        shown = near
    else:
        out += [f"{chosen.name} (topology {chosen.topology}, wS {chosen.ws:.2f} um, wR {chosen.wr:.2f} um): "
                f"{chosen.sites} sites against the reference's {ref.sites}; slower edge at most "
                f"{worst(chosen, ref)[0]:.3f} x the reference's"
                + (f" (within the first bound, {FIRST_BOUND:.2f})." if within_first_bound(chosen, ref) else
                   f", past the first bound of {FIRST_BOUND:.2f}."), ""]
        shown = chosen
    for c in CORNERS:
        out += [f"## {c.name}, {c.temp_c:g} C, VDD {c.vdd:g} V", ""] + _table(s, c) + [""]
    if shown is not None:
        title = "Chosen point" if chosen is not None else "Nearest routing point (not chosen)"
        out += [f"## {title} against the reference", "",
                f"| figure | {shown.name} | {ref.name} | ratio |", "|---|---|---|---|"]

        def line(label: str, a: float, b: float, fmt: str) -> None:
            out.append(f"| {label} | {a:{fmt}} | {b:{fmt}} | {a / b:.3f} |")

        line("devices", shown.devices, ref.devices, "d")
        line("gate A um", shown.gate_a, ref.gate_a, ".2f")
        line("gate B um", shown.gate_b, ref.gate_b, ".2f")
        line("sites", shown.sites, ref.sites, "d")
        line("width um", shown.width_um, ref.width_um, ".2f")
        for c in CORNERS:
            for load in LOADS_FF:
                a, b = shown.figures[(c.name, load)], ref.figures[(c.name, load)]
                k = f"{c.name} {load} fF"
                line(f"{k} rise ps", a.rise, b.rise, ".1f")
                line(f"{k} fall ps", a.fall, b.fall, ".1f")
                line(f"{k} slower edge ps", a.slower, b.slower, ".1f")
                line(f"{k} rise slew ps", a.slew_rise, b.slew_rise, ".1f")
                line(f"{k} fall slew ps", a.slew_fall, b.slew_fall, ".1f")
                line(f"{k} energy fJ", a.energy, b.energy, ".2f")
        out.append("")
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=None, help="pool slots, at most nproc (the default)")
    ap.add_argument("--build", default=str(BUILD), help="run folders, netlists and runs.txt")
    ap.add_argument("--report", default=str(REPORT))
    a = ap.parse_args(argv)
    if a.j is not None and a.j < 1:
        ap.error("-j must be at least 1")
    try:
        t = Template()
        s = sweep(Path(a.build), a.j, t)
        try:
            chosen, failure = pick(s.rows, s.reference), None
        except SizingError as e:
            chosen, failure = None, str(e)
        Path(a.report).write_text(report(s, chosen, failure, t))
    except (SizingError, ToolError, TemplateError) as e:
        print(f"sizing: {e}", file=sys.stderr)
        return 1
    if failure:
        print(f"sizing: {failure}\nsizing: wrote {a.report} (no point chosen)", file=sys.stderr)
        return 1
    print(f"sizing: {s.runs} runs in {s.seconds:.1f} s on {s.slots} slots; chosen {chosen.name}; wrote {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
