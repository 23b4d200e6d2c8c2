"""A second simulation of one energy figure, written apart from the characteriser (review row W24): TH34W2_1's
output rise at ss (125 C, 1.08 V), C rising last at 2507.4 ps (20-80 %, a straight ramp of 4.179 ns; or
the grid's slew of index --slew) into 300 fF, from the side state A=0 B=1 C=0 D=1 Y=0 of the Liberty's
comment, on build/extracted/TH34W2_1.spice.

    python3 benches/energy_settle/energy_settle.py [--lib LIBERTY] [--slew 0..6]

One deck under build/energy_settle: from all inputs at 0 (Y = 0), B rises at 1 ns and D at 2 ns (the
weighted sum 2 holds Y at 0), C starts its ramp at 5 ns. The energy of the edge with its window stopped
6, 12, 24 and 48 ns after the ramp ends: the supply's charge from 5 ns to the stop times VDD, less the
leakage (the supply current at the last stop, 48 ns after the ramp, times the window) and the load's
C VDD^2. Prints each, in fJ, and the Liberty's rise_power of pin C at that entry beside the 48 ns one.
Exit 1 when a measurement is missing or the files can't be read. Not part of CI: its figures are in
reports/review.md, row W24, with the run that made them.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
VDD, TEMP, LOAD_F = 1.08, 125, 300e-15
SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)     # the kit's grid, 20-80 %
T0_NS = 5.0
RAMP_NS = SLEWS_NS[6] / 0.6         # set by --slew
STOPS_NS = (6, 12, 24, 48)          # after the ramp's end


def deck(netlist: Path, ports: list[str], pdk: str) -> str:
    nodes = {"A": "a", "B": "b", "C": "c", "D": "d", "Y": "y", "VDD": "vdd", "VSS": "0"}
    t_end = T0_NS + RAMP_NS
    last = t_end + STOPS_NS[-1]
    meas = []
    for s in STOPS_NS:
        meas.append(f"meas tran q{s} integ i(vdd) from={T0_NS}n to={t_end + s:.4f}n")
    meas.append(f"meas tran iend find i(vdd) at={last:.4f}n")      # the run goes 0.1 ns past it
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        "* energy_settle: written by benches/energy_settle/energy_settle.py",
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".include {netlist}",
        f".temp {TEMP}",
        f"vdd vdd 0 {VDD}",
        "va a 0 0",
        f"vb b 0 pwl(0 0 1n 0 1.031n {VDD})",
        f"vc c 0 pwl(0 0 {T0_NS}n 0 {T0_NS + RAMP_NS:.4f}n {VDD})",
        f"vd d 0 pwl(0 0 2n 0 2.031n {VDD})",
        "x1 " + " ".join(nodes[p] for p in ports) + " TH34W2_1",
        f"cl y 0 {LOAD_F * 1e15:g}f",
        ".control",
        "set num_threads=1",
        f"tran 10p {last + 0.1:.4f}n 0 10p",
        *meas,
        "print " + " ".join(f"q{s}" for s in STOPS_NS) + " iend",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def liberty_entry(path: Path, i: int) -> float:
    text = path.read_text()
    cell = text[text.index("cell (TH34W2_1)"):]
    m = re.search(r'internal_power \(\) \{\s*related_pin : "C";\s*rise_power \(energy_7x7\) \{(.*?)\}', cell, re.S)
    if not m:
        raise ValueError(f"{path}: no rise_power of TH34W2_1 pin C")
    rows = re.findall(r'"([^"]+)"', m.group(1).split("values", 1)[1])
    return float(rows[i].split(",")[6]) * 1e3       # pJ -> fJ, entry (i, 6)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--lib", type=Path, default=ROOT / "build/lib/clockless_bridge_ss_1p08V_3p00V_125C.lib")
    ap.add_argument("--slew", type=int, choices=range(7), default=6, help="index of the grid's slew")
    a = ap.parse_args()
    global RAMP_NS
    RAMP_NS = SLEWS_NS[a.slew] / 0.6
    net = ROOT / "build/extracted/TH34W2_1.spice"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        head = next(l for l in net.read_text().splitlines() if l.lower().startswith(".subckt th34w2_1"))
        ports = head.split()[2:]
        lib = liberty_entry(a.lib, a.slew)
    except (OSError, StopIteration, ValueError, IndexError) as e:
        print(f"energy_settle: {e or 'no .subckt TH34W2_1 in ' + str(net)}", file=sys.stderr)
        return 1
    run = ROOT / "build/energy_settle"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    (run / "deck.sp").write_text(deck(net.resolve(), ports, pdk))
    env = {**os.environ, "PDK_ROOT": pdk, "PDK": "ihp-sg13g2"}
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env, capture_output=True, text=True).stdout
    (run / "ngspice.out").write_text(out)
    got = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) >= 3 and f[1] == "=" and re.fullmatch(r"q\d+|iend", f[0]) and f[0] not in got:
            got[f[0]] = float(f[2])
    need = [f"q{s}" for s in STOPS_NS] + ["iend"]
    if any(n not in got for n in need):
        print(f"energy_settle: measurements {[n for n in need if n not in got]} missing ({run / 'ngspice.out'})",
              file=sys.stderr)
        return 1
    print(f"energy_settle: TH34W2_1 ss, C rise {SLEWS_NS[a.slew] * 1e3:g} ps, 300 fF; leakage current {-got['iend'] * 1e9:.3f} nA "
          f"(at {STOPS_NS[-1]} ns after the ramp)")
    for s in STOPS_NS:
        window = (RAMP_NS + s) * 1e-9
        e = (-(got[f"q{s}"] - got["iend"] * window) * VDD - LOAD_F * VDD * VDD) * 1e15
        print(f"energy_settle: stop {s} ns after the ramp: {e:.3f} fJ")
    print(f"energy_settle: {a.lib.relative_to(ROOT) if a.lib.is_relative_to(ROOT) else a.lib}: rise_power {lib:.3f} fJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
