"""Device-voltage check of LSUP_DR_1 (architecture section 3, "Device voltages"; design review DR3): signoff
does not check voltages across devices, so this command bench drives both rails of the extracted cell
through every input edge and holds the largest |Vgs|, |Vgd| and |Vds| of every device to the kit's rating
as the architecture states it: sg13_lv (thin oxide) at most the core's maximum, VDD 1.32 V (section 9);
sg13_hv (thick oxide) at most VDDH's maximum, 3.6 V (section 9).

    PYTHONPATH=src python3 -m clockless_bridge.device_voltage --cell LSUP_DR_1

Run by signoff as a command bench: it reads $SIGNOFF_HEADER (models, .temp, .param vdd and vddh),
$SIGNOFF_NETLIST (the cell's subcircuit) and $SIGNOFF_VDD, $SIGNOFF_VDDH, and works in $SIGNOFF_DIR. It
writes dv.sp there, runs `ngspice -b` with the kit's .spiceinit (one thread), reads the waveform dv.raw
and prints:

    worst_ratio = R          the largest |V| / rating over every device and pair of terminals (limit 1)
    device_voltage: worst ...   the device, terminal pair, kind, voltage and time of that figure
    overshoot_vddh_mv = ...  the highest node of the cell above VDDH, in mV (negative: none above)
    undershoot_vss_mv = ...  the lowest node below VSS, in mV (negative: none below)
    overshoot_vdd_mv = ...   the highest node of the 1.2 V side (a terminal of an sg13_lv device) above VDD

Stimulus: two instances of the cell, Y loaded with 23.4 fF (the Liberty's entry (1, 1)) and unloaded (the
fastest output edges, the most coupling through the output inverter's gate); each input with the kit
grid's fastest edge, 18.6 ps 20-80 % (31 ps 0-100 %; --slew-ps sets another); A_T rises at 5 ns and falls at 15 ns, A_F rises at
25 ns and falls at 35 ns; the run ends at 45 ns.

Every element of the subcircuit is read: X or M lines whose model is one of the four kit MOS models are
devices (four nodes d g s b); R, C and L lines are parasitics; anything else, an unknown model, a device
without four nodes, a node missing from the waveform, an empty or garbled waveform or a failed run raises
CheckError, and the command exits 1 without a figure. Python 3.11 and 3.12, standard library only.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import struct
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Ratings as architecture section 3 states them, with the maxima of section 9 (volts).
RATING_LV = 1.32
RATING_HV = 3.6
MODELS = {
    "sg13_lv_nmos": RATING_LV,
    "sg13_lv_pmos": RATING_LV,
    "sg13_hv_nmos": RATING_HV,
    "sg13_hv_pmos": RATING_HV,
}
PORTS = ("A_T", "A_F", "Y_T", "Y_F", "VDD", "VDDH", "VSS")
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))
LOAD_F = 23.4e-15
SLEW_PS = 18.6              # the kit grid's fastest input slew, 20-80 %
EDGES_S = (5e-9, 15e-9, 25e-9, 35e-9)
T_STOP_S = 45e-9
# The descriptive lines (not the figure) count a device as above its rating, and time above it, only past the
# rating + 1 mV: at VDDH 3.6 V every off sg13_hv device sits at its rating, and picovolts of a node below VSS
# would list them all.
SHOWN_PAST_V = 1e-3


class CheckError(Exception):
    """The check cannot give a figure: a netlist, run or waveform it cannot read, or a failed simulation."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str

    @property
    def rating(self) -> float:
        return MODELS[self.model]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def nodes(self) -> set[str]:
        return {n for dev in self.devices for n in (dev.d, dev.g, dev.s, dev.b)}


@dataclass(frozen=True)
class Stress:
    """The largest |V| across one pair of terminals of one device."""
    device: str             # instance path, e.g. x1.xmpo_t
    model: str
    pair: str               # gs gd ds
    volts: float
    time_s: float
    rating: float
    over_s: float = 0.0     # how long |V| stays above the rating + SHOWN_PAST_V (linear between points)

    @property
    def ratio(self) -> float:
        return self.volts / self.rating


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """SPICE lines with '+' continuations joined and comments dropped; each with its first line number."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        for mark in (" $ ", "\t$ ", " ;"):
            if mark in line:
                line = line[: line.index(mark)]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not out:
                raise CheckError(f"line {no}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:].strip())
        else:
            out.append((no, stripped))
    return out


def parse_subckt(text: str, cell: str) -> Subckt:
    """The subcircuit `cell` of a netlist: its ports and its MOS devices; raises CheckError on anything else."""
    lines = _logical_lines(text)
    start = None
    for i, (no, line) in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            if start is not None:
                raise CheckError(f"line {no}: a second .subckt {cell}")
            start = i
    if start is None:
        raise CheckError(f"no .subckt {cell} in the netlist")
    head = lines[start][1].split()
    ports = tuple(t for t in head[2:] if "=" not in t)
    devices: list[Device] = []
    for no, line in lines[start + 1:]:
        tok = line.split()
        key = tok[0].lower()
        if key == ".ends":
            break
        if key.startswith("."):
            raise CheckError(f"line {no}: '{tok[0]}' inside .subckt {cell}")
        kind = key[0]
        if kind in "rcl":
            if len(tok) < 4:
                raise CheckError(f"line {no}: a parasitic with fewer than two nodes and a value: {line}")
            continue
        if kind not in "xm":
            raise CheckError(f"line {no}: an element that is neither a kit MOS device nor R, C, L: {line}")
        first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
        words = tok[1:first]
        if any("=" not in t for t in tok[first:]):
            raise CheckError(f"line {no}: a node or model after the parameters: {line}")
        if not words:
            raise CheckError(f"line {no}: no nodes and no model: {line}")
        model = words[-1].lower()
        nodes = words[:-1]
        if model not in MODELS:
            raise CheckError(f"line {no}: {tok[0]}: unknown model '{words[-1]}' (known: {', '.join(MODELS)})")
        if len(nodes) != 4:
            raise CheckError(f"line {no}: {tok[0]}: {len(nodes)} nodes, a MOS device has 4 (d g s b)")
        d, g, s, b = (n.lower() for n in nodes)
        devices.append(Device(tok[0].lower(), model, d, g, s, b))
    else:
        raise CheckError(f".subckt {cell} has no .ends")
    if not devices:
        raise CheckError(f".subckt {cell} holds no device")
    names = [dev.name for dev in devices]
    if len(set(names)) != len(names):
        raise CheckError(f".subckt {cell}: a device name is used twice")
    return Subckt(cell, ports, tuple(devices))


def instance_nodes(sub: Subckt, inst: str, conn: dict[str, str]) -> dict[str, str]:
    """Each node of the subcircuit's devices -> its name in the bench (ports -> top nets, others inst.node)."""
    ports = {p.lower(): conn[p.upper()] for p in sub.ports}
    return {n: ports.get(n, f"{inst}.{n}") for n in sorted(sub.nodes())}


def connections(tag: str) -> dict[str, str]:
    return {"A_T": "a_t", "A_F": "a_f", "Y_T": f"y_t_{tag}", "Y_F": f"y_f_{tag}",
            "VDD": "vdd", "VDDH": "vddh", "VSS": "0"}


INSTANCES = (("x1", "load"), ("x2", "open"))


def write_deck(sub: Subckt, header: Path, netlist: Path, raw: Path, slew_ps: float = SLEW_PS) -> str:
    if not slew_ps > 0:
        raise CheckError(f"input slew {slew_ps} ps: it must be positive")
    if sorted(p.upper() for p in sub.ports) != sorted(PORTS):
        raise CheckError(f".subckt {sub.name} ports {' '.join(sub.ports)}; the check drives {' '.join(PORTS)}")
    t1, t2, t3, t4 = EDGES_S
    r = slew_ps * 1e-12 / 0.6       # 20-80 % -> 0-100 % of a straight ramp
    saves: set[str] = set()
    body = []
    for inst, tag in INSTANCES:
        conn = connections(tag)
        body.append(f"{inst} " + " ".join(conn[p.upper()] for p in sub.ports) + f" {sub.name}")
        saves.update(n for n in instance_nodes(sub, inst, conn).values() if n != "0")
    body.append(f"cl_t y_t_load 0 {LOAD_F * 1e15:g}f")
    body.append(f"cl_f y_f_load 0 {LOAD_F * 1e15:g}f")
    return "\n".join([
        "* device_voltage: written by clockless_bridge.device_voltage",
        f".include {header}",
        f".include {netlist}",
        "vvdd vdd 0 {vdd}",
        "vvddh vddh 0 {vddh}",
        f"va_t a_t 0 pwl(0 0 {t1:.6g} 0 {t1 + r:.6g} {{vdd}} {t2:.6g} {{vdd}} {t2 + r:.6g} 0)",
        f"va_f a_f 0 pwl(0 0 {t3:.6g} 0 {t3 + r:.6g} {{vdd}} {t4:.6g} {{vdd}} {t4 + r:.6g} 0)",
        *body,
        ".save " + " ".join(f"v({n})" for n in sorted(saves)),
        # largest step 10 ps, as the benches lsup_delay and lsup_dcd
        f".tran 1p {T_STOP_S:.6g} 0 10p",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        f"write {raw.name}",
        ".endc",
        ".end",
        "",
    ])


def read_raw(path: Path) -> dict[str, list[float]]:
    """An ngspice binary raw file of one real plot -> {name: values}; names lowercased, v(...) dropped."""
    try:
        data = path.read_bytes()
    except OSError as e:
        raise CheckError(f"{path}: no waveform ({e.strerror})") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise CheckError(f"{path}: no 'Binary:' section (not a binary ngspice raw file)")
    try:
        head = data[:mark].decode("ascii")
    except UnicodeDecodeError:
        raise CheckError(f"{path}: the header is not text") from None
    fields: dict[str, str] = {}
    lines = head.splitlines()
    names: list[str] = []
    for i, line in enumerate(lines):
        if line.startswith("Variables:"):
            names_lines = lines[i + 1:]
            break
        if ":" in line:
            k, v = line.split(":", 1)
            fields[k.strip()] = v.strip()
    else:
        raise CheckError(f"{path}: no 'Variables:' list")
    try:
        n_vars = int(fields["No. Variables"])
        n_points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CheckError(f"{path}: no readable 'No. Variables' or 'No. Points'") from None
    if "complex" in fields.get("Flags", ""):
        raise CheckError(f"{path}: a complex plot; the check reads a transient")
    for line in names_lines:
        parts = line.split()
        if not parts:
            continue
        if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
            raise CheckError(f"{path}: a garbled variable line: {line!r}")
        names.append(parts[1].lower())
    if len(names) != n_vars or n_vars < 2:
        raise CheckError(f"{path}: {len(names)} variables listed, {n_vars} announced")
    if not names[0] == "time":
        raise CheckError(f"{path}: the first variable is '{names[0]}', not time")
    if n_points < 2:
        raise CheckError(f"{path}: {n_points} time points: an empty waveform")
    blob = data[mark + len(b"Binary:\n"):]
    need = 8 * n_vars * n_points
    if len(blob) != need:
        raise CheckError(f"{path}: {len(blob)} bytes of data, {need} expected ({n_points} points x {n_vars})")
    values = struct.unpack(f"<{n_vars * n_points}d", blob)
    out: dict[str, list[float]] = {}
    for j, name in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", name)
        key = m.group(1) if m else name
        if key in out:
            raise CheckError(f"{path}: variable {key} twice")
        col = list(values[j::n_vars])
        if any(not math.isfinite(x) for x in col):
            raise CheckError(f"{path}: {key} holds a value that is not finite")
        out[key] = col
    t = out["time"]
    if any(b <= a for a, b in zip(t, t[1:])):
        raise CheckError(f"{path}: time does not increase")
    return out


def node_wave(waves: dict[str, list[float]], node: str) -> list[float]:
    if node == "0":
        return [0.0] * len(waves["time"])
    if node not in waves:
        raise CheckError(f"node {node} is not in the waveform")
    return waves[node]


def stresses(sub: Subckt, waves: dict[str, list[float]]) -> list[Stress]:
    """Per device of every instance and pair of terminals, the largest |V| and when."""
    t = waves["time"]
    out = []
    for inst, tag in INSTANCES:
        names = instance_nodes(sub, inst, connections(tag))
        for dev in sub.devices:
            v = {k: node_wave(waves, names[getattr(dev, k)]) for k in "dgs"}
            for pair, a, b in PAIRS:
                diff = [abs(x - y) for x, y in zip(v[a], v[b])]
                k = max(range(len(diff)), key=diff.__getitem__)
                over = time_above(t, diff, dev.rating + SHOWN_PAST_V)
                out.append(Stress(f"{inst}.{dev.name}", dev.model, pair, diff[k], t[k], dev.rating, over))
    if not out:
        raise CheckError("no device to judge")
    return out


def time_above(t: list[float], w: list[float], level: float) -> float:
    """Total time that the piecewise-linear waveform w(t) spends above level."""
    total = 0.0
    for t0, t1, a, b in zip(t, t[1:], w, w[1:]):
        if a > level and b > level:
            total += t1 - t0
        elif a > level or b > level:
            total += (t1 - t0) * (max(a, b) - level) / abs(b - a)
    return total


def worst(items: list[Stress]) -> Stress:
    """The largest ratio; on a tie, the first."""
    if not items:
        raise CheckError("no device to judge")
    best = items[0]
    for s in items[1:]:
        if s.ratio > best.ratio:
            best = s
    return best


def excursions(sub: Subckt, waves: dict[str, list[float]], vdd: float, vddh: float) -> dict[str, tuple[float, str, float]]:
    """Largest excursion of a cell node above VDDH, below VSS, and of a 1.2 V-side node above VDD:
    (volts past the rail, node, time)."""
    t = waves["time"]
    lv_nodes = {n for dev in sub.devices if dev.rating == RATING_LV for n in (dev.d, dev.g, dev.s)}
    res: dict[str, tuple[float, str, float]] = {}
    for inst, tag in INSTANCES:
        names = instance_nodes(sub, inst, connections(tag))
        for local, node in names.items():
            w = node_wave(waves, node)
            k_hi = max(range(len(w)), key=w.__getitem__)
            k_lo = min(range(len(w)), key=w.__getitem__)
            cands = [("vddh", w[k_hi] - vddh, k_hi), ("vss", -w[k_lo], k_lo)]
            if local in lv_nodes:
                cands.append(("vdd", w[k_hi] - vdd, k_hi))
            for key, over, k in cands:
                if key not in res or over > res[key][0]:
                    res[key] = (over, node, t[k])
    return res


def check_log(log: str) -> None:
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix|no convergence", ln, re.I)]
    if bad:
        raise CheckError("ngspice: " + "; ".join(ln.strip() for ln in bad[:3]))


def run_ngspice(folder: Path, deck: str, ngspice: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "dv.sp").write_text(deck)
    raw = folder / "dv.raw"
    if raw.exists():
        raw.unlink()
    pdk = os.environ.get("PDK_ROOT") or "/opt/pdk"
    init = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise CheckError(f"the kit's .spiceinit is missing: {init}")
    shutil.copy(init, folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
    try:
        proc = subprocess.run([ngspice, "-b", "dv.sp"], cwd=folder, env=env, capture_output=True, text=True)
    except OSError as e:
        raise CheckError(f"ngspice could not start: {e}") from None
    log = proc.stdout + proc.stderr
    (folder / "dv.log").write_text(log)
    if proc.returncode != 0:
        raise CheckError(f"ngspice exited {proc.returncode}; see {folder / 'dv.log'}")
    check_log(log)
    return log


def env_float(name: str) -> float:
    v = os.environ.get(name)
    if v is None:
        raise CheckError(f"${name} is not set")
    try:
        return float(v)
    except ValueError:
        raise CheckError(f"${name} = {v!r} is not a number") from None


def env_path(name: str) -> Path:
    v = os.environ.get(name)
    if not v:
        raise CheckError(f"${name} is not set")
    return Path(v)


def report(sub: Subckt, waves: dict[str, list[float]], vdd: float, vddh: float) -> list[str]:
    items = stresses(sub, waves)
    w = worst(items)
    lv = [s for s in items if s.rating == RATING_LV]
    hv = [s for s in items if s.rating == RATING_HV]
    exc = excursions(sub, waves, vdd, vddh)
    n_lv = sum(1 for d in sub.devices if d.rating == RATING_LV)
    lines = [
        f"device_voltage: {sub.name}, VDD {vdd:g} V, VDDH {vddh:g} V: {len(sub.devices)} devices a copy "
        f"({n_lv} sg13_lv, {len(sub.devices) - n_lv} sg13_hv), {len(INSTANCES)} copies, "
        f"{len(waves['time'])} time points; ratings sg13_lv {RATING_LV} V, sg13_hv {RATING_HV} V",
    ]
    for label, group in (("sg13_lv", lv), ("sg13_hv", hv)):
        if group:
            g = worst(group)
            lines.append(f"device_voltage: worst {label}: {g.device} ({g.model}) |V{g.pair}| {g.volts:.4f} V "
                         f"at {g.time_s * 1e9:.3f} ns, {g.ratio:.4f} of {g.rating} V, "
                         f"{g.over_s * 1e12:.1f} ps more than 1 mV above it")
            per_dev: dict[str, Stress] = {}
            for st in group:
                if st.volts > st.rating + SHOWN_PAST_V and (st.device not in per_dev or st.ratio > per_dev[st.device].ratio):
                    per_dev[st.device] = st
            if per_dev:
                top = sorted(per_dev.values(), key=lambda st: -st.ratio)[:6]
                lines.append(f"device_voltage: {len(per_dev)} of {len({st.device for st in group})} {label} device "
                             f"copies more than 1 mV above their rating; the worst: "
                             + ", ".join(f"{st.device} |V{st.pair}| {st.volts:.3f} V {st.over_s * 1e12:.0f} ps" for st in top))
    lines.append(f"device_voltage: worst {w.device} ({w.model}) |V{w.pair}| {w.volts:.4f} V at "
                 f"{w.time_s * 1e9:.3f} ns, {w.ratio:.4f} of its rating {w.rating} V, {w.over_s * 1e12:.1f} ps more "
                 f"than 1 mV above it")
    lines.append(f"worst_ratio = {w.ratio:.6f}")
    for key, label, fig in (("vddh", "above VDDH", "overshoot_vddh_mv"), ("vss", "below VSS", "undershoot_vss_mv"),
                            ("vdd", "above VDD (nodes of sg13_lv devices)", "overshoot_vdd_mv")):
        if key in exc:
            over, node, t = exc[key]
            lines.append(f"device_voltage: the node furthest {label}: {node}, {over * 1e3:.2f} mV at {t * 1e9:.3f} ns "
                         f"(negative: it stays inside)")
            lines.append(f"{fig} = {over * 1e3:.3f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", default="LSUP_DR_1")
    ap.add_argument("--ngspice", default="ngspice")
    ap.add_argument("--slew-ps", type=float, default=SLEW_PS, help="input slew, 20-80 %%, ps (default: the kit "
                    "grid's fastest, 18.6)")
    args = ap.parse_args(argv)
    try:
        header = env_path("SIGNOFF_HEADER")
        netlist = env_path("SIGNOFF_NETLIST")
        folder = env_path("SIGNOFF_DIR")
        vdd = env_float("SIGNOFF_VDD")
        vddh = env_float("SIGNOFF_VDDH")
        try:
            text = netlist.read_text()
        except OSError as e:
            raise CheckError(f"{netlist}: {e.strerror}") from None
        sub = parse_subckt(text, args.cell)
        raw = folder / "dv.raw"
        run_ngspice(folder, write_deck(sub, header, netlist, raw, args.slew_ps), args.ngspice)
        waves = read_raw(raw)
        lines = report(sub, waves, vdd, vddh)
    except CheckError as e:
        print(f"device_voltage: FAILED: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
