#!/usr/bin/env python3
"""Routing probe driver and parser (design review DR18: every pin of a cell reached on the tracks a block uses).

    python3 benches/route_probe/route_probe.py [--tracks platform,lef] [--threads N] [--report FILE]
                                               [--out DIR] [--lef CELL=PATH ...] CELL ...

Runs benches/route_probe/route_probe.tcl once a track set (`openroad -exit -no_init -threads N`), under
OUT/<tracks>/, parses what the tools wrote and writes the report. The first track set gives the verdict;
the others are reported beside it. Exit 0 only if the verdict's run passes: openroad exits 0, the
summary is complete and parses line by line, detailed_route's -output_drc report exists and holds 0
violations (the same count as its log's last DRT-0199), its log's final summary parses, no net is
open (design_is_routed, DRT's connectivity check, every signal net has a wire and two terminals), every
pin of a project cell is reached by a Via1 of its net, no signal wire on Metal1, and each project cell
and each of sg13g2_inv_1 and sg13g2_and2_1 stands in both R0 and MX. Standard library only.
"""
from __future__ import annotations

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TCL = Path(__file__).with_name("route_probe.tcl")
LIB = ROOT / "lib" / "clockless_bridge_tt_1p20V_3p30V_27C.lib"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_and2_1")
CORE_MARGIN = "17.5"   # ORFS ihp-sg13g2 config.mk CORE_MARGIN
END_ITER = "64"        # detailed_route -droute_end_iter
TRACK_SETS = {
    "platform": "$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl, as an ORFS block sources it",
    "lef": "make_tracks without arguments: the tech LEF's PITCH and OFFSET of each layer",
}


class ProbeError(Exception):
    pass


def git(*args: str) -> str:
    r = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise ProbeError(f"git {' '.join(args)}: {r.stderr.strip()}")
    return r.stdout


def tree_name() -> str:
    head = git("rev-parse", "--short", "HEAD").strip()
    return f"working tree of {head}" if git("status", "--porcelain").strip() else f"commit {head}"


# --- parsing ---------------------------------------------------------------------------------

SUMMARY_KEYS = {
    "die": 4, "core": 4, "core_offset_sites": 7, "row": 6, "track": 9, "routing_layers": 2,
    "inst": 8, "pdn": 5, "design_is_routed": 1, "net": 3, "signal_nets": 1, "pin": 9, "status": 1,
}
# fields (0: the first after the key) that the verdict reads as counts
SUMMARY_COUNTS = {"design_is_routed": (0,), "net": (1, 2), "signal_nets": (0,), "pin": (3, 4, 5)}


def parse_summary(path: Path) -> dict:
    if not path.is_file():
        raise ProbeError(f"summary missing: {path}")
    s: dict = {k: [] for k in SUMMARY_KEYS}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        if (not f or f[0] not in SUMMARY_KEYS or len(f) - 1 != SUMMARY_KEYS[f[0]]
                or not all(f[1 + i].isdigit() for i in SUMMARY_COUNTS.get(f[0], ()))):
            raise ProbeError(f"{path}:{n}: unparsed line: {line!r}")
        s[f[0]].append(f[1:])
    if s["status"] != [["complete"]]:
        raise ProbeError(f"{path}: no line 'status complete' (the Tcl stopped early)")
    return s


def parse_drc(path: Path) -> tuple[int, dict]:
    """Count the violations in detailed_route's -output_drc report, by type."""
    if not path.is_file():
        raise ProbeError(f"detailed_route DRC report missing: {path}")
    kinds: dict = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            k = line.split(":", 1)[1].strip()
            kinds[k] = kinds.get(k, 0) + 1
        elif line.strip() and not re.match(r"\s+(srcs|bbox|congestion|comment)\b", line):
            raise ProbeError(f"{path}:{n}: unparsed line: {line!r}")
    return sum(kinds.values()), kinds


def parse_log(text: str) -> dict:
    """The last DRT-0199 count and the final summary after DRT-0198 Complete detail routing."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise ProbeError("log: no DRT-0199 'Number of violations' line")
    i = text.rfind("[INFO DRT-0198] Complete detail routing.")
    if i < 0:
        raise ProbeError("log: no DRT-0198 'Complete detail routing' line")
    tail = text[i:]
    m = re.search(r"^Total wire length = (\d+) um\.$", tail, re.M)
    v = re.search(r"^Total number of vias = (\d+)\.$", tail, re.M)
    u = re.search(r"^Up-via summary \(total (\d+)\):\n\n-+\n((?:\s*\S+\s+\d+\n)+)-+\n\s+(\d+)", tail, re.M)
    if not (m and v and u):
        raise ProbeError("log: the final detailed_route summary (wire length, vias, up-via table) did not parse")
    layers = {k: int(x) for k, x in re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.$", tail, re.M)}
    upvia = {k: int(x) for k, x in re.findall(r"^\s*(\S+)\s+(\d+)$", u.group(2), re.M)}
    if not layers or sum(upvia.values()) != int(v.group(1)) or int(u.group(3)) != int(v.group(1)):
        raise ProbeError("log: the final detailed_route summary is inconsistent (layers or via totals)")
    return {
        "drc_log": int(counts[-1]), "wire_um": int(m.group(1)), "wire_layers": layers,
        "vias": int(v.group(1)), "upvia": upvia,
        "unvisited": re.findall(r"^Error: (\S+) (\d+) pin not visited", text, re.M),
    }


# --- one run -----------------------------------------------------------------------------------

def run(tracks: str, cells: list[str], lefs: list[Path], out: Path, threads: int) -> dict:
    res: dict = {"tracks": tracks, "out": out, "fails": [], "minutes": None}
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    exe = shutil.which("openroad")
    if exe is None:
        res["fails"].append("openroad not on PATH")
        return res
    env = dict(os.environ, RP_CELLS=" ".join(cells), RP_LEFS=" ".join(str(p) for p in lefs),
               RP_LIB=str(LIB), RP_TRACKS=tracks, RP_CORE_MARGIN=CORE_MARGIN, RP_END_ITER=END_ITER,
               RP_OUT=str(out))
    cmd = [exe, "-exit", "-no_init", "-threads", str(threads), "-log", str(out / "openroad.log"), str(TCL)]
    res["cmd"] = cmd
    t0 = time.monotonic()
    with open(out / "stdout.txt", "w") as so:
        rc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=so, stderr=subprocess.STDOUT).returncode
    res["minutes"] = (time.monotonic() - t0) / 60
    text = (out / "stdout.txt").read_text(errors="replace")
    if rc != 0:
        said = [ln for ln in text.splitlines() if ln.startswith(("route_probe: FAIL", "Error", "[ERROR"))]
        res["fails"].append(f"openroad exited {rc}: " + ("; ".join(said[-3:]) if said else "no error line"))
        res["said"] = said
        return res
    try:
        s = parse_summary(out / "summary.txt")
        drc, kinds = parse_drc(out / "drt.rpt")
        log = parse_log(text)
    except ProbeError as e:
        res["fails"].append(str(e))
        return res
    res.update(s=s, drc=drc, drc_kinds=kinds, log=log)
    f = res["fails"]
    if drc != log["drc_log"]:
        f.append(f"DRC report holds {drc} violations, the log's last DRT-0199 says {log['drc_log']}")
    if drc:
        f.append(f"{drc} DRC violations from detailed_route: " + ", ".join(f"{k} {n}" for k, n in kinds.items()))
    if s["design_is_routed"] != [["1"]]:
        f.append("design_is_routed is 0: unrouted nets")
    for name, k in log["unvisited"]:
        f.append(f"open: net {name}, {k} pin(s) not reached (DRT connectivity check)")
    for name, nt, wired in s["net"]:
        if int(nt) < 2:
            f.append(f"net {name} has {nt} terminal(s): nothing for the router to reach")
        if wired != "1":
            f.append(f"open: net {name} has no wire")
    for inst, pin, net, naps, ntr, hits, *_ in s["pin"]:
        if net == "-":
            f.append(f"{inst}/{pin} is on no net")
        elif int(hits) < 1:
            f.append(f"{inst}/{pin}: no Via1 of net {net} lands on the pin's Metal1")
    if log["wire_layers"].get("Metal1", 0) != 0:
        f.append(f"{log['wire_layers']['Metal1']} um of signal wire on Metal1 (routing is Metal2 up)")
    flips: dict = {}
    for name, master, row, orient, *_ in s["inst"]:
        flips.setdefault(master, set()).add(orient)
    for m in [*cells, *KIT_CELLS]:
        if flips.get(m, set()) != {"R0", "MX"}:
            f.append(f"{m} stands in {sorted(flips.get(m, set()))}, not in both R0 and MX")
    if not s["pin"]:
        f.append("no project pin listed")
    listed = {(inst, pin) for inst, pin, *_ in s["pin"]}
    if len(lefs) != len(cells):
        raise ProbeError(f"{len(cells)} cells and {len(lefs)} LEFs")
    for c, lef in zip(cells, lefs):
        for r in (0, 1):
            for pin in lef_signal_pins(lef):
                if (f"p_{c}_r{r}", pin) not in listed:
                    f.append(f"p_{c}_r{r}/{pin}: a signal pin of {lef.name} that the summary does not list")
    return res


def lef_signal_pins(lef: Path) -> list[str]:
    """The PIN names of a LEF macro whose USE is SIGNAL, in order."""
    pins, name = [], None
    for line in lef.read_text().splitlines():
        w = line.split()
        if len(w) == 2 and w[0] == "PIN":
            name = w[1]
        elif name and w[:2] == ["USE", "SIGNAL"]:
            pins.append(name)
        elif name and len(w) == 2 and w[0] == "END" and w[1] == name:
            name = None
    if not pins:
        raise ProbeError(f"{lef}: no signal PIN")
    return pins


# --- report ------------------------------------------------------------------------------------

def fmt_min(x) -> str:
    return "-" if x is None else f"{x:.2f}"


def report(path: Path, argv: list[str], make_cmd: str, cells, lefs, runs, threads, tree) -> None:
    v = runs[0]
    verdict = "PASS" if not v["fails"] else "FAIL"
    cmdline = printable(argv)
    L = [f"<!-- Generated by `{make_cmd}` ({cmdline}); do not edit. -->", "",
         f"# Routing probe ({' '.join(cells)})", "",
         f"Generated by `{make_cmd}` ({cmdline}); do not edit. Run on the {tree} "
         "(git rev-parse --short HEAD; 'working tree of': the tree had uncommitted changes).",
         f"OpenROAD {ord_version()} (`openroad -version`), `openroad -exit -no_init -threads {threads}` on "
         "benches/route_probe/route_probe.tcl; platform $FLOW_HOME/platforms/ihp-sg13g2 (FLOW_HOME="
         f"{os.environ.get('FLOW_HOME', '?')}): lef/sg13g2_tech.lef, lef/sg13g2_stdcell.lef, "
         "lib/sg13g2_stdcell_typ_1p20V_25C.lib; project cells from "
         + ", ".join(str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p) for p in lefs) + ".", "",
         f"**Verdict: {verdict}** (tracks: {v['tracks']}, {TRACK_SETS[v['tracks']]}; the set an ORFS "
         "ihp-sg13g2 block uses). Pass: openroad exits 0; 0 violations in detailed_route's -output_drc report "
         "(and its log's last count); no open net; every pin of a project cell reached by a Via1 of its net; no "
         "signal wire on Metal1; each project cell, sg13g2_inv_1 and sg13g2_and2_1 in both R0 and MX.", ""]
    if v["fails"]:
        L += ["Failures (verdict run):", ""] + [f"- {x}" for x in v["fails"]] + [""]
    L += ["## Runs", "",
          "| tracks | Metal2 x tracks | Metal3 y tracks | DRC (drt.rpt) | opens | signal nets | wire um "
          "(Metal2 / Metal3 / Metal4 / Metal5) | vias (Via1 / Via2 / Via3 / Via4) | minutes | result |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        res = "pass" if not r["fails"] else "FAIL"
        if "s" not in r:
            L.append(f"| {r['tracks']} | - | - | - | - | - | - | - | {fmt_min(r['minutes'])} | {res} (below) |")
            continue
        s, lg = r["s"], r["log"]
        tr = {t[0]: t for t in s["track"]}
        m2 = f"{tr['Metal2'][3]} pitch, first at {tr['Metal2'][2]}"
        m3 = f"{tr['Metal3'][7]} pitch, first at {tr['Metal3'][6]}"
        wl = lg["wire_layers"]
        up = lg["upvia"]
        opens = len(lg["unvisited"]) + sum(1 for n in s["net"] if n[2] != "1")
        L.append(f"| {r['tracks']} | {m2} | {m3} | {r['drc']} | {opens} | {s['signal_nets'][0][0]} | "
                 f"{lg['wire_um']} ({' / '.join(str(wl.get(k, 0)) for k in ('Metal2', 'Metal3', 'Metal4', 'Metal5'))}) | "
                 f"{lg['vias']} ({' / '.join(str(up.get(k, 0)) for k in ('Metal1', 'Metal2', 'Metal3', 'Metal4'))}) | "
                 f"{fmt_min(r['minutes'])} | {res} |")
    L += ["", "Wire length and vias: detailed_route's final summary in its log (whole um); a via is counted "
          "under its lower metal (Via1 = Metal1 to Metal2). Opens: nets without a wire plus DRT's "
          "connectivity check ('pin not visited'); design_is_routed must also say 1. Minutes: wall time of "
          "the openroad run.", ""]
    for r in runs:
        if r["fails"] and r is not v:
            L += [f"Failures (tracks {r['tracks']}):", ""] + [f"- {x}" for x in r["fails"]] + [""]
    if "s" in v:
        s = v["s"]
        d, c, o = s["die"][0], s["core"][0], s["core_offset_sites"][0]
        L += ["## Floorplan (all runs)", "",
              f"- Die (0, 0) to ({d[2]}, {d[3]}) um; core ({c[0]}, {c[1]}) to ({c[2]}, {c[3]}) um. Core offset "
              f"({c[0]}, {c[1]}) um = {o[0]} sites x {o[3]} um, {o[1]} rows x {o[4]} um: CORE_MARGIN {o[6]} um "
              "(ORFS ihp-sg13g2 config.mk) snapped up to the site grid (0.48 um, 3.78 um), the core origin "
              "initialize_floorplan gives an ORFS block with that margin (it snaps with IFP-0028). So a cell's x = 0.48 k grid lies at 0.48 k from the die origin, where "
              "make_tracks counts from.",
              f"- Rows: {len(s['row'])}: " + "; ".join(f"{r[1]} {r[2]} at ({r[3]}, {r[4]}) um, {r[5]} sites"
                                                     for r in s["row"]) + " (R0 = N, MX = FS).",
              "- Cells in each row abutted in groups: the first input's driver, the project cell, the other "
              "drivers, the loads; 2 empty sites between groups and at each row end. Each input of a project "
              "cell is driven by a kit cell's output (sg13g2_inv_1, sg13g2_and2_1 in turn); each output feeds "
              "a kit cell's A (sg13g2_and2_1, sg13g2_inv_1 in turn); kit inputs and outputs left over go to "
              "I/O pins placed at the die edge by place_pins (Metal3 horizontal edges' pins, Metal2 vertical; "
              "ORFS IO_PLACER_H/V).",
              f"- Supplies: {' '.join(s['pdn'][0][:3])} um pdngen stripes on the rows' rails (cells' Metal1 rails "
              "abut), no straps, no ring; VDD and VSS are special nets, not routed by the router.",
              f"- Routing: set_routing_layers -signal {s['routing_layers'][0][0]}-{s['routing_layers'][0][1]} and "
              "layer adjustment 0.05 ($FLOW_HOME/platforms/ihp-sg13g2/fastroute.tcl); pin_access, global_route "
              f"-congestion_iterations 50, detailed_route -droute_end_iter {END_ITER}. Metal1 pins are reached from Metal2 by Via1. No "
              "random seed: place_pins without -random, detailed_route without -or_seed.", "",
              "| instance | master | row | orientation | x um | y um | width um |", "|---|---|---|---|---|---|---|"]
        for name, master, row, orient, x, y, w, proj in s["inst"]:
            L.append(f"| {name} | {master} | {row} | {orient} | {x} | {y} | {w} |")
        L += ["", "## Pins of the project cells", "",
              "Metal2 tracks: vertical Metal2 tracks that cross the pin's Metal1 shapes. Via1: Via1 cuts of the "
              "pin's net on those shapes after detailed_route. Access point: the pin's preferred access point "
              "from pin_access, x and y from the instance's lower-left, and whether its x is on a Metal2 track.", "",
              "| tracks | instance | orientation | pin | net | Metal2 tracks | Via1 | access point x, y um | on a Metal2 track |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in runs:
            if "s" not in r:
                continue
            orient = {i[0]: i[3] for i in r["s"]["inst"]}
            for inst, pin, net, naps, ntr, hits, ax, ay, on in r["s"]["pin"]:
                L.append(f"| {r['tracks']} | {inst} | {orient.get(inst, '?')} | {pin} | {net} | {ntr} | {hits} | "
                         f"{ax}, {ay} | {'yes' if on == '1' else 'no' if on == '0' else '-'} |")
    L += ["", "## Track sets", "",
          "- platform: " + TRACK_SETS["platform"] + ": Metal1 and Metal3 tracks 0.48 um apart, Metal2 and Metal4 "
          "0.42 um, from the die origin (design review finding DR18); the tech LEF gives Metal1, Metal3, Metal5 "
          "horizontal at 0.42 um and Metal2, Metal4 vertical at 0.48 um. The cells' pins are placed for the tech "
          "LEF's pitches (x = 0.48 k, y = 0.42 k in the cell), so with platform tracks a vertical Metal2 track "
          "meets the cells' x grid only every 3.36 um (the least common multiple of 0.42 and 0.48 um).",
          "- lef: " + TRACK_SETS["lef"] + ".",
          "- The verdict uses the first set run; the others are reported beside it.", ""]
    done = [r for r in runs if "s" in r]
    if done:
        L += ["Tracks as made in each run (pitch um, first track um from the die origin; x: vertical tracks, "
              "y: horizontal tracks):", "",
              "| layer | " + " | ".join(f"{r['tracks']} x | {r['tracks']} y" for r in done) + " |",
              "|---|" + "---|---|" * len(done)]
        for layer in [t[0] for t in done[0]["s"]["track"]]:
            row = [layer]
            for r in done:
                t = {t[0]: t for t in r["s"]["track"]}.get(layer)
                row += [f"{t[3]} / {t[2]}", f"{t[7]} / {t[6]}"] if t else ["-", "-"]
            L.append("| " + " | ".join(row) + " |")
        L.append("")
    path.write_text("\n".join(L))


def printable(argv: list[str]) -> str:
    """The driver's command line without --make (the report names that command separately)."""
    a, i = [], 0
    while i < len(argv):
        if argv[i] == "--make":
            i += 2
            continue
        if not argv[i].startswith("--make="):
            a.append(argv[i])
        i += 1
    return shlex.join(["python3", "benches/route_probe/route_probe.py", *a])


def ord_version() -> str:
    try:
        return subprocess.run(["openroad", "-version"], capture_output=True, text=True).stdout.strip() or "?"
    except OSError:
        return "?"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cells", nargs="*", help="project cells (default: $CELLS)")
    ap.add_argument("--tracks", default="platform,lef", help="track sets, comma separated; the first gives the verdict")
    ap.add_argument("--threads", type=int, default=int(os.environ.get("ROUTE_PROBE_THREADS") or len(os.sched_getaffinity(0))))
    ap.add_argument("--out", default="build/route_probe", help="output folder (under build/route_probe)")
    ap.add_argument("--report", help="write the report here (e.g. reports/route_probe.md)")
    ap.add_argument("--lef", action="append", default=[], metavar="CELL=PATH", help="use this LEF for CELL")
    ap.add_argument("--make", default="make route-probe", help="the command to name in the report")
    a = ap.parse_args(argv)
    cells = list(dict.fromkeys(a.cells or os.environ.get("CELLS", "").split()))
    tracks = [t for t in a.tracks.split(",") if t]
    if not cells:
        print("route_probe: FAIL: no cells (give them as arguments or CELLS)")
        return 1
    bad = [t for t in tracks if t not in TRACK_SETS]
    if bad or not tracks:
        print(f"route_probe: FAIL: unknown track set(s) {bad}; known: {', '.join(TRACK_SETS)}")
        return 1
    over = dict(x.split("=", 1) for x in a.lef)
    lefs = [Path(over[c]).resolve() if c in over else ROOT / "cells" / c / f"{c}.lef" for c in cells]
    out = (ROOT / a.out).resolve()
    missing = [(c, p) for c, p in zip(cells, lefs) if not p.is_file()]
    for c, p in missing:
        print(f"route_probe: FAIL: {c}: LEF missing: {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}")
    if missing:
        if a.report:
            fail_report(Path(ROOT / a.report), argv, a.make, cells, missing)
        return 1
    if not shutil.which("openroad"):
        print("route_probe: FAIL: openroad not on PATH (OpenROAD, the router)")
        return 1
    runs = []
    for t in tracks:
        r = run(t, cells, lefs, out / t, a.threads)
        runs.append(r)
        res = "pass" if not r["fails"] else "FAIL"
        drc = r.get("drc", "-")
        print(f"route_probe: tracks {t}: {res}: DRC {drc}, {fmt_min(r['minutes'])} min, {out / t}")
        for x in r["fails"]:
            print(f"route_probe:   {x}")
    if a.report:
        report(ROOT / a.report, argv, a.make, cells, lefs, runs, a.threads, tree_name())
        print(f"route_probe: wrote {a.report}")
    ok = not runs[0]["fails"]
    print(f"route_probe: {'PASS' if ok else 'FAIL'} (tracks {tracks[0]}): {' '.join(cells)}")
    return 0 if ok else 1


def fail_report(path: Path, argv, make_cmd, cells, missing) -> None:
    cmdline = printable(argv)
    L = [f"<!-- Generated by `{make_cmd}` ({cmdline}); do not edit. -->", "",
         f"# Routing probe ({' '.join(cells)})", "",
         f"Generated by `{make_cmd}` ({cmdline}); do not edit. Run on the {tree_name()}.", "",
         "**Verdict: FAIL** (no run: a LEF is missing)", ""]
    L += [f"- {c}: LEF missing: {p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}" for c, p in missing]
    path.write_text("\n".join(L) + "\n")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
