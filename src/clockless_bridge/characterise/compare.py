"""Library cells beside their nearest kit cells through the same benches: reports/characterise_CELL.md, one
report a pair.

    python -m clockless_bridge.characterise.compare --pair TH22_1 sg13g2_and2_1 [--pair CELL KIT_CELL ...]
        [--per CELL N]     N kit cells stand for one CELL (ISO_NULL_1 beside two sg13g2_and2_1)

Reads the Liberty that `make characterise` wrote (build/lib) and the one that the same characteriser wrote
for the kit cells (build/char_kit), with both runs' build/char*/summary.json, and names the commit of the
tree it ran on (with '-dirty' when the tree had changes). Exit 1, writing no report, when no pair is given,
a cell of a pair is unknown, a file is missing or unreadable, or a cell is missing from a Liberty or a run.
"""

from __future__ import annotations

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

from clockless_bridge.characterise.liberty import LibertyError, read_library
from clockless_bridge.characterise.logic import CELLS, KIT_CELLS
from clockless_bridge.characterise.model import CORNERS, Cell, Library
from clockless_bridge.template import ROOT

# Grid entries reported: (slew index, load index) of the kit's 7 x 7 grid.
ENTRIES = ((0, 0), (1, 1), (3, 3), (6, 6))


class CompareError(Exception):
    pass


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise CompareError(f"git: {e}") from e
    return head + ("-dirty" if dirty else "")


def hint(path: Path) -> str:
    """Which target writes a missing file: build/char_kit is `make compare`'s, the rest `make characterise`'s."""
    return "make compare" if "char_kit" in path.parts else "make characterise"


def load(path: Path) -> Library:
    if not path.is_file():
        raise CompareError(f"{path} is missing: run `{hint(path)}`")
    return read_library(path.read_text(), str(path))


def cell(lib: Library, name: str) -> Cell:
    for c in lib.cells:
        if c.name == name:
            return c
    raise CompareError(f"{lib.name}: no cell {name}")


def worst(c: Cell, table: str, i: int, j: int) -> float:
    """The greatest value over the cell's arcs (its inputs, to every output) at one grid entry."""
    return max(getattr(a, table).at(i, j) for a in c.all_arcs)


def rows(ours: Cell, kit: Cell) -> list[str]:
    a0 = ours.arcs[0]
    out = [f"| entry (slew, load) | figure | {ours.name} | {kit.name} | ratio |", "|---|---|---|---|---|"]
    for i, j in ENTRIES:
        at = f"{a0.cell_rise.slews_ns[i] * 1000:.1f} ps, {a0.cell_rise.loads_pf[j] * 1000:.1f} fF"
        for table, label, scale, unit in (
                ("cell_rise", "delay, rise", 1000, "ps"), ("cell_fall", "delay, fall", 1000, "ps"),
                ("rise_transition", "slew, rise", 1000, "ps"), ("fall_transition", "slew, fall", 1000, "ps"),
                ("rise_power", "energy, output rise", 1000, "fJ"), ("fall_power", "energy, output fall", 1000, "fJ")):
            x, y = worst(ours, table, i, j) * scale, worst(kit, table, i, j) * scale
            what = f"{kit.name} {label} at {at}"
            r = energy_ratio(x, y, what) if unit == "fJ" else ratio(x, y, what)
            out.append(f"| {at} | {label} (slowest input) | {x:.1f} {unit} | {y:.1f} {unit} | {r} |")
    return out


def pin_rows(ours: Cell, kit: Cell, per: int = 1) -> list[str]:
    """Input capacitance, leakage and area; with `per` kit cells standing for one library cell (ISO_NULL_1
    beside two sg13g2_and2_1), the kit's leakage and area are `per` times one cell's."""
    if per < 1:
        raise CompareError(f"{ours.name}: {per} kit cells for one; at least one")
    cap = lambda c: max(p.capacitance_pf for p in c.inputs) * 1000
    name = kit.name if per == 1 else f"{count(per)} {kit.name}"
    leak, area = kit.cell_leakage_pw * per, kit.area_um2 * per
    return [f"| figure | {ours.name} | {name} | ratio |", "|---|---|---|---|",
            f"| input capacitance, greatest pin | {cap(ours):.2f} fF | {cap(kit):.2f} fF | "
            f"{ratio(cap(ours), cap(kit), kit.name + ' input capacitance')} |",
            f"| leakage, mean of states | {ours.cell_leakage_pw:.1f} pW | {leak:.1f} pW | "
            f"{ratio(ours.cell_leakage_pw, leak, kit.name + ' leakage')} |",
            f"| area | {ours.area_um2:.3f} um2 | {area:.3f} um2 | {ratio(ours.area_um2, area, kit.name + ' area')} |"]


SUMMARY_KEYS = ("cells", "slots", "decks", "ngspice_minutes", "wall_minutes", "max_time_points",
                "limit_time_points")


def summary(path: Path) -> dict:
    if not path.is_file():
        raise CompareError(f"{path} is missing: run `{hint(path)}`")
    try:
        s = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CompareError(f"{path}: {e}") from e
    missing = [k for k in SUMMARY_KEYS if not isinstance(s, dict) or k not in s]
    if missing:
        raise CompareError(f"{path}: no {', '.join(missing)}")
    return s


def ratio(x: float, y: float, what: str) -> str:
    """x / y to two places; CompareError when the kit's figure is not positive."""
    if not y > 0:
        raise CompareError(f"{what}: the kit cell's figure is {y}, no ratio")
    return f"{x / y:.2f}"


def energy_ratio(x: float, y: float, what: str) -> str:
    """x / y as ratio() does, but an edge's energy may be zero or below (charge that the cell's inner nodes
    took before the edge flows to the output during it; 308 of the 27,794 power entries of the kit's
    sg13g2_stdcell_typ_1p20V_25C.lib are below zero): then the cell says so and gives no ratio.
    CompareError for a figure that is not a number."""
    if not (math.isfinite(x) and math.isfinite(y)):
        raise CompareError(f"{what}: figures {x} and {y}, not both numbers")
    if not y > 0:
        return "none: the kit's figure is not above 0"
    return ratio(x, y, what)


def run_label(s: dict, name: str, path: Path) -> str:
    """The run's cells, as the runs table names the run; CompareError when `name` is not among them."""
    cells = s.get("cells", [])
    if name not in cells:
        raise CompareError(f"{path}: the run characterised {', '.join(cells) or 'no cell'}, not {name}")
    return " + ".join(cells)


NUMBERS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine")


def count(n: int) -> str:
    return NUMBERS[n] if n < len(NUMBERS) else str(n)


def over_inputs(ours: Cell, kit: Cell) -> str:
    n, m = len(ours.inputs), len(kit.inputs)
    outs = len(ours.outputs)
    tail = f", to each of {ours.name}'s {count(outs)} outputs" if outs > 1 else ""
    if n == m:
        return f"the cell's {count(n)} inputs{tail}"
    return f"each cell's inputs ({ours.name} {count(n)}, {kit.name} {count(m)}){tail}"


def report(ours_name: str, kit_name: str, per: int = 1) -> str:
    build = ROOT / "build"
    p_ours, p_kit = build / "char" / "summary.json", build / "char_kit" / "summary.json"
    s_ours, s_kit = summary(p_ours), summary(p_kit)
    run_ours, run_kit = run_label(s_ours, ours_name, p_ours), run_label(s_kit, kit_name, p_kit)
    pairs = {}
    for corner in ("tt", "ss"):
        name = CORNERS[corner].library_name
        pairs[corner] = (cell(load(build / "lib" / f"{name}.lib"), ours_name),
                         cell(load(build / "char_kit" / f"{name}.lib"), kit_name))
    lines = [
        f"# {ours_name} beside {kit_name}, through the same benches",
        "",
        "Generated by `make compare` (src/clockless_bridge/characterise/compare.py); do not edit.",
        f"Run: commit {commit()}; the characteriser's decks on build/extracted/{ours_name}.spice (`signoff extract`,",
        f"parasitics \"rc\": wire R and C) and build/extracted/{kit_name}.spice (`signoff extract` of the kit",
        "cell: C only, no wire resistance, as signoff extracts kit cells). Delays 50 % to 50 %, slews 20 to 80 %,",
        "straight input ramps; energy from the supply less leakage and, on an output rise, the load's C V^2",
        "(an edge's energy can be below 0 where inner nodes charged before it feed the output: no ratio then).",
        f"Each figure is the slowest (greatest) over {over_inputs(*pairs['tt'])} at that grid entry.",
        "",
    ]
    if per > 1:
        lines[-1:-1] = [f"{count(per).capitalize()} {kit_name} stand for one {ours_name}: the kit's leakage and area "
                        f"are {count(per)} times one cell's; delays, slews, energies and input capacitance are one "
                        "cell's, edge for edge."]
    for corner in ("tt", "ss"):
        ours, kit = pairs[corner]
        k = CORNERS[corner]
        lines += [f"## {corner}: mos_{k.process}, {k.temp_c:g} C, VDD {k.vdd:.2f} V", ""]
        lines += rows(ours, kit) + [""] + pin_rows(ours, kit, per) + [""]
    lines += ["## Runs", "", "| run | corner | decks | ngspice minutes (summed over runs) |", "|---|---|---|---|"]
    for label, s in ((run_ours, s_ours), (run_kit, s_kit)):
        for corner in ("tt", "ss"):
            lines.append(f"| {label} | {corner} | {s['decks'][corner]} | {s['ngspice_minutes'][corner]:.2f} |")
    lines += ["", f"Wall time: {run_ours} {s_ours['wall_minutes']:.2f} min on {s_ours['slots']} slots, {run_kit} "
              f"{s_kit['wall_minutes']:.2f} min on {s_kit['slots']} slots; at most "
              f"{max(s_ours['max_time_points'], s_kit['max_time_points'])} time points a run (limit "
              f"{s_ours['limit_time_points']}).", ""]
    return "\n".join(lines)


def check_pairs(pairs: list[list[str]]) -> None:
    if not pairs:
        raise CompareError("no --pair given: name each library cell and its kit cell, "
                           "e.g. --pair TH22_1 sg13g2_and2_1")
    seen = set()
    for ours, kit in pairs:
        if ours not in CELLS:
            raise CompareError(f"--pair {ours} {kit}: {ours} is not a library cell ({', '.join(CELLS)})")
        if kit not in KIT_CELLS:
            raise CompareError(f"--pair {ours} {kit}: {kit} is not a kit cell ({', '.join(KIT_CELLS)})")
        if ours in seen:
            raise CompareError(f"--pair {ours} {kit}: {ours} is in two pairs, one report each")
        seen.add(ours)


def check_per(per: list[list[str]], cells: list[str]) -> dict[str, int]:
    """--per CELL N: a cell of a pair, N a whole number of at least 1, each cell once."""
    out: dict[str, int] = {}
    for name, n in per:
        if name not in cells:
            raise CompareError(f"--per {name} {n}: {name} is in no --pair")
        if not n.isdigit() or int(n) < 1:
            raise CompareError(f"--per {name} {n}: {n!r} is not a whole number of at least 1")
        if name in out:
            raise CompareError(f"--per {name} {n}: {name} given twice")
        out[name] = int(n)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m clockless_bridge.characterise.compare")
    ap.add_argument("--pair", nargs=2, action="append", default=[], metavar=("CELL", "KIT_CELL"),
                    help="a library cell and its nearest kit cell: reports/characterise_CELL.md")
    ap.add_argument("--per", nargs=2, action="append", default=[], metavar=("CELL", "N"),
                    help="N kit cells stand for one CELL (area and leakage)")
    a = ap.parse_args(argv)
    try:
        check_pairs(a.pair)
        per = check_per(a.per, [ours for ours, _ in a.pair])
        texts = {ROOT / "reports" / f"characterise_{ours}.md": report(ours, kit, per.get(ours, 1))
                 for ours, kit in a.pair}
    except (CompareError, LibertyError) as e:
        print(f"compare: {e}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        path.write_text(text)
        print(f"compare: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
