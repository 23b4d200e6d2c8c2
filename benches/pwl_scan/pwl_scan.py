"""The smallest case of a finding (spec/cells.md, Hysteresis proof and keeper; review row W26): ngspice finds a
PWL source's value by scanning its points from the first at every evaluation, so a long PWL costs time even
where all its points lie before the simulated time.

    python3 benches/pwl_scan/pwl_scan.py [POINTS]

Two decks under build/pwl_scan, the same RC load and 100 us of a 3 ns pulse: one source a PWL of POINTS
(default 64,000) points, all within the first 640 ns; the other a PWL of 2 points. Prints each deck's
ngspice seconds (wall, one thread). Not part of CI: it is the case that made the hysteresis streams run in
segments (src/clockless_bridge/hysteresis.py, SEGMENT_STEPS).
"""

from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def deck(source: str) -> str:
    return "\n".join([
        "* pwl_scan: written by benches/pwl_scan/pwl_scan.py",
        ".options interp",
        source,
        "vb b 0 pulse(0 1.2 0 0.1n 0.1n 1.4n 3n)",
        "r1 a y 1k",
        "r2 b y 1k",
        "c1 y 0 10f",
        ".control",
        "set num_threads=1",
        "tran 3n 100u",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def main() -> int:
    points = int(sys.argv[1]) if len(sys.argv) > 1 else 64000
    pts = [f"{k * 0.01:.3f}n {(k % 2) * 1.2:g}" for k in range(points)]
    body = "\n".join("+ " + " ".join(pts[i:i + 8]) for i in range(0, len(pts), 8))
    out = ROOT / "build" / "pwl_scan"
    out.mkdir(parents=True, exist_ok=True)
    (out / "long.sp").write_text(deck("va a 0 pwl(\n" + body + "\n+ )"))
    (out / "short.sp").write_text(deck("va a 0 pwl(0 0 1n 1.2)"))
    for name in ("long", "short"):
        t = time.monotonic()
        with open(out / f"{name}.log", "w") as log:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
        if rc != 0:
            print(f"pwl_scan: ngspice exited {rc} on {name}.sp (log {out / name}.log)", file=sys.stderr)
            return 1
        n = points if name == "long" else 2
        print(f"pwl_scan: {name}.sp, a PWL of {n} points: {time.monotonic() - t:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
