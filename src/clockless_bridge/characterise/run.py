"""Running the decks: one run folder a deck with the kit's .spiceinit, one ngspice thread a run, one pool of
slots for every run; and reading each run's output back.

The list of runs is also written as one shell command a line (runs.txt), so GNU parallel or a Slurm array
could run it unchanged (architecture section 12). Nothing here is bounded by time: a run that never ends
is the machine's time-out, and a run that ends without every measurement fails.
"""

from __future__ import annotations

import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from clockless_bridge.tools import ToolError, require


class RunError(Exception):
    """A run failed, or its output lacks or garbles a measurement."""


def nproc() -> int:
    """The CPUs this process may run on, as `nproc` counts them (taskset narrows it; os.cpu_count() does not
    see that)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


def pdk_root() -> str:
    return os.environ.get("PDK_ROOT") or "/opt/pdk"


def spiceinit() -> Path:
    return Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


@dataclass
class Run:
    folder: Path
    deck: str               # text of deck.sp

    @property
    def log(self) -> Path:
        return self.folder / "ngspice.log"


def prepare(run: Run) -> None:
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    src = spiceinit()
    if not src.is_file():
        raise RunError(f"{run.folder}: the kit's .spiceinit is missing: {src}")
    shutil.copy(src, run.folder / ".spiceinit")
    (run.folder / "deck.sp").write_text(run.deck)


def command(run: Run) -> str:
    """The shell command of one run, as runs.txt holds it."""
    return (f"cd {shlex.quote(str(run.folder))} && PDK_ROOT={shlex.quote(pdk_root())} PDK=ihp-sg13g2 "
            "ngspice -b deck.sp > ngspice.log 2>&1 < /dev/null")


def write_list(runs: list[Run], path: Path, append: bool = False) -> None:
    with open(path, "a" if append else "w") as f:
        for r in runs:
            f.write(command(r) + "\n")


def run_env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK_ROOT"] = pdk_root()
    env["PDK"] = "ihp-sg13g2"       # the .spiceinit loads $PDK_ROOT/$PDK/libs.tech/ngspice/osdi/*.osdi
    return env


class Progress:
    """Runs done of runs planned, printed as they finish: a line each time another tenth of the planned runs
    has finished (so every run when fewer than ten are planned), and at the last. `add` plans more runs (a
    lengthened deck). Safe to call from the pool's threads."""

    def __init__(self, what: str, planned: int, out=None, clock=time.monotonic):
        if planned < 0:
            raise ValueError(f"{what}: {planned} runs planned")
        self.what, self.planned, self.done = what, planned, 0
        self.out = out if out is not None else sys.stdout
        self.clock = clock
        self.t0 = clock()
        self.tenth = 0
        self.lock = threading.Lock()

    def add(self, runs: int) -> None:
        with self.lock:
            self.planned += runs
            self.tenth = self.done * 10 // max(1, self.planned)

    def finished(self, label: str = "") -> None:
        with self.lock:
            self.done += 1
            if self.done > self.planned:
                raise RuntimeError(f"{self.what}: run {self.done} finished of {self.planned} planned")
            tenth = self.done * 10 // self.planned
            if tenth > self.tenth or self.done == self.planned:
                self.tenth = tenth
                mins = (self.clock() - self.t0) / 60
                tail = f", last {label}" if label else ""
                print(f"{self.what}: {self.done} of {self.planned} runs done ({100 * self.done / self.planned:.0f} %), "
                      f"{mins:.1f} min{tail}", file=self.out, flush=True)


def execute(folders: list[Path], slots: int, path: str | None = None,
            progress: Progress | None = None) -> dict[Path, float]:
    """`ngspice -b deck.sp` in each prepared folder (output in its ngspice.log), in one pool of `slots`; the
    seconds each took. RunError naming each run whose ngspice exited non-zero; ToolError when ngspice is not
    on PATH (or on `path`). `progress` hears of each run as it ends."""
    ngspice = require(["ngspice"], path=path if path is not None else os.environ.get("PATH"))["ngspice"]
    env = run_env()

    def one(folder: Path) -> tuple[Path, float, str | None]:
        t = time.monotonic()
        log_path = folder / "ngspice.log"
        with open(log_path, "w") as log:
            rc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
        if progress is not None:
            progress.finished(folder.name)
        return folder, time.monotonic() - t, None if rc == 0 else f"{folder}: ngspice exited {rc} (log {log_path})"

    with ThreadPoolExecutor(max_workers=max(1, slots)) as pool:
        done = list(pool.map(one, folders))
    failed = [m for _, _, m in done if m]
    if failed:
        raise RunError("\n".join(failed))
    return {f: s for f, s, _ in done}


def run_all(runs: list[Run], slots: int, path: str | None = None,
            progress: Progress | None = None) -> dict[Path, float]:
    """Every run prepared (folder, .spiceinit, deck) and executed in one pool of `slots`; the seconds each
    took. ToolError before any folder is touched when ngspice is missing."""
    require(["ngspice"], path=path if path is not None else os.environ.get("PATH"))
    for r in runs:
        prepare(r)
    return execute([r.folder for r in runs], slots, path, progress)


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SHAPE = {
    "trig": re.compile(rf"^(\w+)\s*=\s*({_NUM})\s+targ=\s*({_NUM})\s+trig=\s*({_NUM})\s*$"),
    "range": re.compile(rf"^(\w+)\s*=\s*({_NUM})\s+from=\s*({_NUM})\s+to=\s*({_NUM})\s*$"),
    "find": re.compile(rf"^(\w+)\s*=\s*({_NUM})\s*$"),
}
_NPTS = re.compile(rf"^npts\s*=\s*({_NUM})\s*$")


def parse(text: str, kinds: dict[str, str], where: str, max_points: int) -> tuple[dict[str, float], int]:
    """The measurements named in `kinds` (name: trig, range or find) and the count of time points from one
    run's output. RunError naming `where` when ngspice reported an error or a failed measurement, when a
    measurement is absent, repeated or garbled, when the count is absent or above `max_points`."""
    found: dict[str, float] = {}
    npts = None
    for raw in text.splitlines():
        line = raw.strip()
        m = re.match(r"^Error: measure\s+(\w+)", line)
        if m:
            raise RunError(f"{where}: measurement {m.group(1)} failed: {line}")
        if re.match(r"^\.meas\w*\s+\w+\s+\w+\b.*failed", line, re.I):
            raise RunError(f"{where}: a measurement failed: {line}")
        if re.match(r"^(Error|Fatal)\b", line, re.I) or "simulation(s) aborted" in line.lower():
            raise RunError(f"{where}: ngspice error: {line}")
        m = re.match(r"^(\w+)\s*=", line)
        if not m:
            continue
        name = m.group(1)
        if name == "npts":
            n = _NPTS.match(line)
            if not n:
                raise RunError(f"{where}: garbled count of time points: {line!r}")
            npts = int(float(n.group(1)))
            continue
        if name not in kinds:
            continue
        if "failed" in line:
            raise RunError(f"{where}: measurement {name} failed: {line}")
        full = _SHAPE[kinds[name]].match(line)
        if not full:
            raise RunError(f"{where}: measurement {name}: garbled line {line!r}")
        if name in found:
            raise RunError(f"{where}: measurement {name} appears twice")
        vals = [float(x) for x in full.groups()[1:]]
        if kinds[name] == "trig" and abs(vals[0] - (vals[1] - vals[2])) > 1e-3 * abs(vals[0]) + 1e-15:
            raise RunError(f"{where}: measurement {name}: {vals[0]:g} is not targ - trig in {line!r}")
        found[name] = vals[0]
    missing = [n for n in kinds if n not in found]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise RunError(f"{where}: measurement {', '.join(missing[:3])}{more} absent from the output")
    if npts is None:
        raise RunError(f"{where}: count of time points (npts) absent from the output")
    if npts > max_points:
        raise RunError(f"{where}: {npts} time points, limit {max_points} (design review DR7)")
    return found, npts
