"""Tests of the comparison report (compare.py) on small libraries built here, no ngspice: the ratio column
takes the slowest (greatest) arc of each cell whichever arc it is, one report is written a pair, and a run
fails with exit 1 and its reason on no pair, an unknown cell, a missing Liberty or a cell absent from one.
The build folder and the reports folder are a temporary ROOT; the commit is fixed (no git)."""

from __future__ import annotations

import json

import pytest

from clockless_bridge.characterise import compare
from clockless_bridge.characterise.liberty import write_library
from clockless_bridge.characterise.logic import spec
from clockless_bridge.characterise.model import CORNERS, Arc, Cell, InputPin, Leakage, Library, Table

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)    # ns, the kit's index_1
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)            # pF, the kit's index_2


def const(v: float) -> Table:
    return Table(SLEWS, LOADS, tuple(tuple(v for _ in LOADS) for _ in SLEWS))


def arc(pin: str, rise_ns: float = 0.1, fall_ns: float = 0.1) -> Arc:
    """cell_rise and cell_fall as given; slews 0.05 ns, energies 0.01 pJ (10 fJ)."""
    return Arc(pin, "positive_unate", const(rise_ns), const(0.05), const(fall_ns), const(0.05),
               const(0.01), const(0.01))


def model(name: str, delays: dict[str, tuple[float, float]] | None = None, area: float = 10.0) -> Cell:
    """A cell with the pins and function or statetable of logic.spec(name); delays: pin -> (rise, fall) ns."""
    c = spec(name)
    d = delays or {}
    return Cell(name, area, tuple(InputPin(p, 0.002, 0.002, 0.002) for p in c.inputs), c.output,
                tuple(arc(p, *d.get(p, (0.1, 0.1))) for p in c.inputs),
                (Leakage("&".join(f"!{p}" for p in c.inputs), 100.0),),
                function=c.function, statetable=c.statetable)


def row(lines: list[str], label: str) -> list[str]:
    """The cells of the first table row whose figure starts with `label`."""
    for line in lines:
        parts = [p.strip() for p in line.strip("|").split("|")]
        if len(parts) > 1 and parts[1].startswith(label):
            return parts
    raise AssertionError(f"no row {label!r} in {lines}")


# ---------------------------------------------------------------------------------------------------------
# The ratio column: the greater arc of each cell, in both orders of its arcs.

@pytest.mark.parametrize("ours_first", [True, False])
@pytest.mark.parametrize("kit_first", [True, False])
def test_ratio_takes_the_greater_arc_in_both_orders(ours_first, kit_first):
    # Ours: A rises in 0.3 ns, B in 0.2 ns; kit: A in 0.1 ns, B in 0.15 ns. The arcs are swapped in order
    # (B's arc first) by the parameters; the worst is ours 300 ps, the kit's 150 ps, ratio 2.00.
    ours = model("TH22_1", {"A": (0.3, 0.1), "B": (0.2, 0.4)})
    kit = model("sg13g2_and2_1", {"A": (0.1, 0.08), "B": (0.15, 0.05)})
    if not ours_first:
        ours = Cell(ours.name, ours.area_um2, ours.inputs, ours.output, ours.arcs[::-1], ours.leakage,
                    statetable=ours.statetable)
    if not kit_first:
        kit = Cell(kit.name, kit.area_um2, kit.inputs, kit.output, kit.arcs[::-1], kit.leakage,
                   function=kit.function)
    lines = compare.rows(ours, kit)
    assert lines[0] == "| entry (slew, load) | figure | TH22_1 | sg13g2_and2_1 | ratio |"
    assert row(lines, "delay, rise") == ["18.6 ps, 1.0 fF", "delay, rise (slowest input)", "300.0 ps", "150.0 ps",
                                         "2.00"]
    # Fall: ours 400 ps (B), the kit's 80 ps (A): 5.00.
    assert row(lines, "delay, fall")[2:] == ["400.0 ps", "80.0 ps", "5.00"]
    assert len(lines) == 2 + 4 * 6


def test_pin_rows_name_the_pair():
    lines = compare.pin_rows(model("TH23_1", area=20.0), model("sg13g2_a21o_1", area=12.7008))
    assert lines[0] == "| figure | TH23_1 | sg13g2_a21o_1 | ratio |"
    assert lines[-1] == "| area | 20.000 um2 | 12.701 um2 | 1.57 |"


def test_over_inputs_counts_each_cells_inputs():
    assert compare.over_inputs(model("TH22_1"), model("sg13g2_and2_1")) == "the cell's two inputs"
    assert compare.over_inputs(model("TH23_1"), model("sg13g2_a21o_1")) == "the cell's three inputs"
    assert (compare.over_inputs(model("TH34W2_1"), model("sg13g2_a221oi_1"))
            == "each cell's inputs (TH34W2_1 four, sg13g2_a221oi_1 five)")


# ---------------------------------------------------------------------------------------------------------
# Runs of main on a temporary ROOT.

def summary(cells: list[str], decks: int) -> dict:
    return {"cells": cells, "slots": 4, "decks": {"tt": decks, "ss": decks},
            "ngspice_minutes": {"tt": 1.5, "ss": 1.25}, "wall_minutes": 0.5, "max_time_points": 1200,
            "limit_time_points": 3000}


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A ROOT with build/lib (TH22_1, TH23_1), build/char_kit (sg13g2_and2_1, sg13g2_a21o_1), both
    summaries and an empty reports/."""
    build = tmp_path / "build"
    for sub, names, cells in (("char", ["TH22_1", "TH23_1"], ("TH22_1", "TH23_1")),
                              ("char_kit", ["sg13g2_and2_1", "sg13g2_a21o_1"], ("sg13g2_and2_1", "sg13g2_a21o_1"))):
        (build / sub).mkdir(parents=True)
        (build / sub / "summary.json").write_text(json.dumps(summary(names, 7)))
        libdir = build / ("lib" if sub == "char" else sub)
        libdir.mkdir(parents=True, exist_ok=True)
        for corner in CORNERS.values():
            lib = Library(corner, tuple(model(n) for n in cells))
            (libdir / f"{lib.name}.lib").write_text(write_library(lib))
    (tmp_path / "reports").mkdir()
    monkeypatch.setattr(compare, "ROOT", tmp_path)
    monkeypatch.setattr(compare, "commit", lambda: "abc1234")
    return tmp_path


def test_one_report_a_pair(root, capsys):
    assert compare.main(["--pair", "TH22_1", "sg13g2_and2_1", "--pair", "TH23_1", "sg13g2_a21o_1"]) == 0
    assert sorted(p.name for p in (root / "reports").iterdir()) == ["characterise_TH22_1.md",
                                                                    "characterise_TH23_1.md"]
    text = (root / "reports" / "characterise_TH23_1.md").read_text()
    lines = text.split("\n")
    assert lines[0] == "# TH23_1 beside sg13g2_a21o_1, through the same benches"
    assert "Run: commit abc1234; the characteriser's decks on build/extracted/TH23_1.spice (`signoff extract`," in lines
    assert "Each figure is the slowest (greatest) over the cell's three inputs at that grid entry." in lines
    # The runs table names each run by the cells it characterised.
    assert "| TH22_1 + TH23_1 | tt | 7 | 1.50 |" in lines
    assert "| sg13g2_and2_1 + sg13g2_a21o_1 | ss | 7 | 1.25 |" in lines
    assert row(lines, "delay, rise")[2:] == ["100.0 ps", "100.0 ps", "1.00"]
    assert "over the cell's two inputs" in (root / "reports" / "characterise_TH22_1.md").read_text()


def fails(capsys, argv: list[str], reason: str, root=None) -> None:
    assert compare.main(argv) == 1
    assert reason in capsys.readouterr().err
    if root is not None:
        assert not any((root / "reports").iterdir()), "a failed run wrote a report"


def test_no_pair_fails(root, capsys):
    fails(capsys, [], "no --pair given", root)


def test_unknown_cell_fails(root, capsys):
    fails(capsys, ["--pair", "TH99_1", "sg13g2_and2_1"], "TH99_1 is not a library cell", root)
    fails(capsys, ["--pair", "TH22_1", "sg13g2_xor2_1"], "sg13g2_xor2_1 is not a kit cell", root)
    fails(capsys, ["--pair", "sg13g2_and2_1", "TH22_1"], "sg13g2_and2_1 is not a library cell", root)


def test_missing_liberty_fails_and_writes_no_report(root, capsys):
    lib = root / "build" / "char_kit" / f"{CORNERS['ss'].library_name}.lib"
    lib.unlink()
    fails(capsys, ["--pair", "TH22_1", "sg13g2_and2_1", "--pair", "TH23_1", "sg13g2_a21o_1"],
          f"{lib} is missing", root)


def test_cell_absent_from_a_liberty_fails(root, capsys):
    # build/lib holds TH22_1 and TH23_1, and the run's summary names TH34W2_1 too; the Liberty lacks it.
    (root / "build" / "char" / "summary.json").write_text(json.dumps(summary(["TH22_1", "TH34W2_1"], 7)))
    fails(capsys, ["--pair", "TH34W2_1", "sg13g2_and2_1"], "no cell TH34W2_1", root)


def test_cell_absent_from_the_run_fails(root, capsys):
    fails(capsys, ["--pair", "TH34W2_1", "sg13g2_a221oi_1"], "not TH34W2_1", root)


def test_summary_missing_a_key_fails(root, capsys):
    path = root / "build" / "char" / "summary.json"
    s = json.loads(path.read_text())
    del s["wall_minutes"]
    path.write_text(json.dumps(s))
    fails(capsys, ["--pair", "TH22_1", "sg13g2_and2_1"], "no wall_minutes", root)


def test_missing_summary_names_the_target_that_writes_it(root, capsys):
    (root / "build" / "char" / "summary.json").unlink()
    fails(capsys, ["--pair", "TH22_1", "sg13g2_and2_1"], "run `make characterise`", root)


def test_zero_kit_figure_fails_instead_of_dividing(root):
    ours, kit = model("TH22_1"), model("sg13g2_and2_1", {"A": (0.0, 0.0), "B": (0.0, 0.0)})
    with pytest.raises(compare.CompareError, match="no ratio"):
        compare.rows(ours, kit)
    # just inside: a kit figure above zero gives its ratio
    assert compare.ratio(0.2, 0.1, "x") == "2.00"


def test_energy_at_or_below_zero_gives_no_ratio_and_says_so():
    """An edge's energy of the kit cell at or below 0 (sg13g2_a221oi_1's output rise at 2507.4 ps and 300 fF
    read -21.3 fJ at ss in this build): the row shows both figures and no ratio; just above 0 a ratio; a delay
    of 0 still stops the report; a figure that is no number stops it too."""
    assert compare.energy_ratio(8.0, -21.3, "x") == "none: the kit's figure is not above 0"
    assert compare.energy_ratio(8.0, 0.0, "x") == "none: the kit's figure is not above 0"
    assert compare.energy_ratio(8.0, 0.1, "x") == "80.00"
    with pytest.raises(compare.CompareError, match="not both numbers"):
        compare.energy_ratio(float("nan"), 1.0, "x")
    with pytest.raises(compare.CompareError, match="not both numbers"):
        compare.energy_ratio(1.0, float("inf"), "x")
    ours = model("TH22_1")
    kit = model("sg13g2_and2_1")
    kit = Cell(kit.name, kit.area_um2, kit.inputs, kit.output,
               tuple(Arc(a.related_pin, a.sense, a.cell_rise, a.rise_transition, a.cell_fall, a.fall_transition,
                         const(-0.0213), a.fall_power) for a in kit.arcs), kit.leakage, function=kit.function)
    lines = compare.rows(ours, kit)
    assert row(lines, "energy, output rise")[2:] == ["10.0 fJ", "-21.3 fJ", "none: the kit's figure is not above 0"]
    assert row(lines, "energy, output fall")[2:] == ["10.0 fJ", "10.0 fJ", "1.00"]
