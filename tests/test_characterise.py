"""Characteriser tests"""

from __future__ import annotations

import itertools
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise import flow
from clockless_bridge.characterise.logic import (Candidate, CellSpec, candidates, evaluate, sequence_to, spec,
                                                 stable_states, threshold_gate, timing_sense)
from clockless_bridge.characterise.model import CORNERS, ModelError
from clockless_bridge.characterise.run import Run, RunError, parse, pdk_root, run_all
from clockless_bridge.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TH22 = spec("TH22_1")
TH23 = threshold_gate("TH23_x", ("A", "B", "C"), (1, 1, 1), 2, "test: 2 of 3")
AND2 = spec("sg13g2_and2_1")


# ---------------------------------------------------------------------------------------------------------
# Logic

def test_th22_statetable_rows():
    assert TH22.statetable.rows == (("LL", "L"), ("LH", "N"), ("HL", "N"), ("HH", "H"))


def test_th22_arcs_side_states():
    a = candidates(TH22, "A")
    assert [c.side(TH22) for c in a["rise"]] == ["A=0 B=1 Y=0"]
    assert [c.side(TH22) for c in a["fall"]] == ["A=1 B=0 Y=1"]
    assert a["rise"][0].in_edge == "rise" and a["fall"][0].in_edge == "fall"
    assert timing_sense(TH22, "B") == "positive_unate"


def test_th23_rise_has_two_side_states_and_fall_one():
    a = candidates(TH23, "A")
    assert sorted(c.side(TH23) for c in a["rise"]) == ["A=0 B=0 C=1 Y=0", "A=0 B=1 C=0 Y=0"]
    assert [c.side(TH23) for c in a["fall"]] == ["A=1 B=0 C=0 Y=1"]


def test_and2_combinational():
    a = candidates(AND2, "A")
    assert [c.side(AND2) for c in a["rise"]] == ["A=0 B=1 X=0"]
    assert [c.side(AND2) for c in a["fall"]] == ["A=1 B=1 X=1"]
    assert len(stable_states(AND2)) == 4


def test_th23_1_statetable_rows():
    # Set when two or more inputs are 1, Reset at 000, otherwise hold.
    assert spec("TH23_1").statetable.rows == (
        ("LLL", "L"), ("LLH", "N"), ("LHL", "N"), ("LHH", "H"),
        ("HLL", "N"), ("HLH", "H"), ("HHL", "H"), ("HHH", "H"))


def test_th34w2_1_statetable_rows():
    # A weighs 2, threshold 3: A with any one other sets, B C D sets; A alone and two of B C D hold.
    th = spec("TH34W2_1")
    assert th.statetable.rows == (
        ("LLLL", "L"), ("LLLH", "N"), ("LLHL", "N"), ("LLHH", "N"),
        ("LHLL", "N"), ("LHLH", "N"), ("LHHL", "N"), ("LHHH", "H"),
        ("HLLL", "N"), ("HLLH", "H"), ("HLHL", "H"), ("HLHH", "H"),
        ("HHLL", "H"), ("HHLH", "H"), ("HHHL", "H"), ("HHHH", "H"))
    assert [th.next((1, 0, 0, 0), y) for y in (0, 1)] == [0, 1]        # A alone holds
    assert [th.next((0, 1, 1, 0), y) for y in (0, 1)] == [0, 1]        # B C alone holds
    assert th.next((0, 1, 1, 1), 0) == 1                               # B C D sets
    assert all(th.next(v, 0) == 1 for v in ((1, 1, 0, 0), (1, 0, 1, 0), (1, 0, 0, 1)))


def test_th34w2_1_a_rise_has_six_side_states():
    th = spec("TH34W2_1")
    a = candidates(th, "A")
    assert sorted(c.side(th) for c in a["rise"]) == [
        "A=0 B=0 C=0 D=1 Y=0", "A=0 B=0 C=1 D=0 Y=0", "A=0 B=0 C=1 D=1 Y=0",
        "A=0 B=1 C=0 D=0 Y=0", "A=0 B=1 C=0 D=1 Y=0", "A=0 B=1 C=1 D=0 Y=0"]
    assert [c.side(th) for c in a["fall"]] == ["A=1 B=0 C=0 D=0 Y=1"]
    assert [len(candidates(th, p)["rise"]) for p in ("B", "C", "D")] == [2, 2, 2]


def test_new_cells_senses_and_every_stable_state_is_reachable():
    for name, sense in (("TH23_1", "positive_unate"), ("TH34W2_1", "positive_unate"),
                        ("sg13g2_a21o_1", "positive_unate"), ("sg13g2_a221oi_1", "negative_unate")):
        c = spec(name)
        assert {timing_sense(c, p) for p in c.inputs} == {sense}, name
        for vec, y in stable_states(c):
            seq = sequence_to(c, vec, y)
            assert seq[-1] == vec and all(sum(a != b for a, b in zip(u, w)) == 1 for u, w in zip(seq, seq[1:]))
    assert len(stable_states(spec("TH23_1"))) == 11 and len(stable_states(spec("TH34W2_1"))) == 23


def test_kit_functions_on_every_vector():
    # Truth tables of the kit's Liberty functions, inputs in binary order (first input most significant).
    a21o = "01010111"                      # X = (A1*A2)+B1 over A1 A2 B1
    a221oi = ("10101000"                   # A1 A2 = 00, over B1 B2 C1: Y = !((A1*A2)+(B1*B2)+C1)
              "10101000"                   # 01
              "10101000"                   # 10
              "00000000")                  # 11
    for name, output, table in (("sg13g2_a21o_1", "X", a21o), ("sg13g2_a221oi_1", "Y", a221oi)):
        c = spec(name)
        assert c.output == output and not c.sequential
        got = "".join(str(c.next(v, 0)) for v in itertools.product((0, 1), repeat=len(c.inputs)))
        assert got == table, name
    assert spec("sg13g2_a21o_1").inputs == ("A1", "A2", "B1")
    assert spec("sg13g2_a221oi_1").inputs == ("A1", "A2", "B1", "B2", "C1")


def test_sequence_reaches_hold_states_from_a_forced_vector():
    assert sequence_to(TH22, (0, 1), 0) == [(0, 0), (0, 1)]
    assert sequence_to(TH22, (1, 0), 1) == [(1, 1), (1, 0)]
    assert sequence_to(TH22, (1, 1), 1) == [(1, 1)]
    with pytest.raises(ModelError, match="not a stable state"):
        sequence_to(TH22, (1, 1), 0)


def test_sequence_of_a_cell_that_never_forces_fails():
    # A statetable that always holds has no forced vector, so no state can be reached from power-up.
    from clockless_bridge.characterise.model import StateTable
    hold = CellSpec("HOLD", ("A",), "Y", StateTable(("A",), "IQ", (("L", "N"), ("H", "N"))))
    with pytest.raises(ModelError, match="cannot be reached"):
        sequence_to(hold, (0,), 0)


def test_evaluate_and_garbled_function():
    assert evaluate("(A&B)|!C", {"A": 1, "B": 0, "C": 0}) == 1
    assert evaluate("(A&B)|!C", {"A": 1, "B": 0, "C": 1}) == 0
    for bad in ("A&", "(A", "A+B", "A&D"):
        with pytest.raises(ModelError):
            evaluate(bad, {"A": 1, "B": 1, "C": 0})


# slowest_per_entry: unequal values in both orders, ties, a missing entry.

def figs(delays: dict[tuple[int, int], float], tag: float) -> dict[str, dict[tuple[int, int], float]]:
    """Figures of one side state: its delays, and a slew and energy that tell it apart (tag)."""
    return {"delay": dict(delays), "slew": {e: tag for e in delays}, "energy": {e: 10 * tag for e in delays}}


def test_slowest_per_entry_takes_each_entrys_slowest_with_its_own_slew_and_energy():
    print("x slowest at (0, 0), y at (6, 0): each entry follows its own")
    x = figs({(0, 0): 0.2, (6, 0): 0.6}, 1.0)
    y = figs({(0, 0): 0.1, (6, 0): 0.7}, 2.0)
    for runs in ([("x", x), ("y", y)], [("y", y), ("x", x)]):
        f, sides = flow.slowest_per_entry(runs)
        assert f["delay"] == {(0, 0): 0.2, (6, 0): 0.7}
        assert f["slew"] == {(0, 0): 1.0, (6, 0): 2.0}
        assert f["energy"] == {(0, 0): 10.0, (6, 0): 20.0}
        assert sides == {(0, 0): "x", (6, 0): "y"}


def test_slowest_per_entry_equal_delays_take_the_first():
    x, y = figs({(0, 0): 0.2}, 1.0), figs({(0, 0): 0.2}, 2.0)
    assert flow.slowest_per_entry([("x", x), ("y", y)])[1] == {(0, 0): "x"}
    assert flow.slowest_per_entry([("y", y), ("x", x)])[1] == {(0, 0): "y"}


def test_slowest_per_entry_refuses_no_run_or_a_missing_entry():
    with pytest.raises(ModelError):
        flow.slowest_per_entry([])
    x, y = figs({(0, 0): 0.2, (0, 1): 0.3}, 1.0), figs({(0, 0): 0.1}, 2.0)
    with pytest.raises(ModelError, match="side state y: no figures at entry"):
        flow.slowest_per_entry([("x", x), ("y", y)])


def test_side_table_refuses_a_missing_entry():
    full = {(i, j): "x" for i in range(7) for j in range(7)}
    assert flow.side_table(full)[6][6] == "x"
    del full[(3, 4)]
    with pytest.raises(ModelError, match="no side state"):
        flow.side_table(full)


# ---------------------------------------------------------------------------------------------------------
# Decks

def test_kit_cell_decks_run_longer_than_library_cells():
    """A kit cell's deck runs KIT_SETTLE_NS (12 ns) after its slowest ramp, the library's SETTLE_NS (6 ns): at
    6 ns sg13g2_a221oi_1's rise at ss, 2.5074 ns and 0.3 pF, had not reached 80 % (review row W21). The kit
    cell's grid deck at ss stops 6 ns later after its ramp than the library cell's."""
    from clockless_bridge.characterise.logic import spec as cell_spec

    kit = cell_spec("sg13g2_and2_1")
    kd = dk.plan(kit, CORNERS["ss"], "grid", "k", dk.grid_copies(candidates(kit, "A")["rise"][0]))
    ld = dk.plan(TH22, CORNERS["ss"], "grid", "g", dk.grid_copies(candidates(TH22, "A")["rise"][0]))
    assert dk.settle_ns(kit) == dk.KIT_SETTLE_NS == 12.0 and dk.settle_ns(TH22) == dk.SETTLE_NS == 6.0
    assert math.isclose(kd.tstop_ns - kd.t0_ns, 2.5074 / 0.6 + 12.0)
    assert math.isclose(ld.tstop_ns - ld.t0_ns, 2.5074 / 0.6 + 6.0)

def test_grid_deck_is_one_run_of_49_copies_with_own_supplies():
    cand = candidates(TH22, "A")["rise"][0]
    d = dk.plan(TH22, CORNERS["ss"], "grid", "g", dk.grid_copies(cand))
    text = dk.write(d, Path("/x/TH22_1.spice"), ("A", "B", "Y", "VDD", "VSS"), "/pdk")
    assert len(d.copies) == 49
    assert text.count("\nvdd_") == 49
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in text
    assert ".temp 125" in text and "vdd_0_0 vdd_0_0 0 1.08" in text
    assert "set num_threads=1" in text
    assert text.count("\ntran ") == 1
    # B rises at 1 ns (the sequence 00 -> 01), A's edge starts at T0 = 5 ns; the full ramp of 96.6 ps is
    # 161 ps; the stop is T0 + 2.5074 / 0.6 + 6 ns (SETTLE_NS, a library cell).
    assert d.t0_ns == 5.0
    assert math.isclose(d.tstop_ns, 5.0 + 2.5074 / 0.6 + 6.0)
    assert "vin_a_1_1 a_1_1 0 pwl(0n 0 5n 0 5.161n 1.08)" in text
    assert "vin_b_1_1 b_1_1 0 pwl(0n 0 1n 0 1.031n 1.08)" in text


def test_deck_refuses_wrong_ports():
    cand = candidates(TH22, "A")["rise"][0]
    d = dk.plan(TH22, CORNERS["tt"], "grid", "g", dk.grid_copies(cand))
    with pytest.raises(ModelError, match="ports"):
        dk.write(d, Path("/x/n.spice"), ("A", "B", "Z", "VDD", "VSS"), "/pdk")


# ---------------------------------------------------------------------------------------------------------
# Parsing ngspice's output (cases in tests/cases/characterise)

KINDS = {"ya_0_0": "find", "yb_0_0": "find", "d_0_0": "trig", "s_0_0": "trig", "q_0_0": "range",
         "la_0_0": "range", "lk_s000": "find", "yop_s000": "find"}


def read(name: str) -> str:
    return (CASES / name).read_text()


def test_parse_ok_at_the_limit():
    vals, npts = parse(read("ok.out"), KINDS, "ok", 3000)
    assert npts == 3000
    assert vals["d_0_0"] == pytest.approx(1.02515e-10)
    assert vals["q_0_0"] == pytest.approx(-9.21e-15)
    assert vals["lk_s000"] == pytest.approx(-1.19137e-10)


@pytest.mark.parametrize("case, says", [
    ("too_many_points.out", "3001 time points, limit 3000"),
    ("garbled.out", "d_0_0: garbled line"),
    ("missing.out", "s_0_0 absent"),
    ("failed.out", "measurement d_0_0 failed"),
    ("no_count.out", "count of time points"),
    ("repeated.out", "q_0_0 appears twice"),
    ("not_targ_minus_trig.out", "is not targ - trig"),
    ("empty.out", "absent from the output"),
])
def test_parse_refuses(case, says):
    with pytest.raises(RunError, match=says):
        parse(read(case), KINDS, case, 3000)


def test_missing_ngspice_fails_clearly(tmp_path):
    with pytest.raises(ToolError, match="missing tool: ngspice"):
        run_all([Run(tmp_path / "r", "* nothing\n.end\n")], 1, path=str(tmp_path))


# ---------------------------------------------------------------------------------------------------------
# Against ngspice: a second simulation and hand calculations, on the schematic netlist.

# The ngspice tests simulate TH22_1's schematic, since the extracted netlist exists only after `make extract`;
# each holds a few copies and takes a few seconds.
def schematic(tmp_path: Path) -> Path:
    """cells/TH22_1/TH22_1.cdl as ngspice reads it: M devices as X instances of the kit's subcircuits, the
    '$' comments and *.PININFO dropped."""
    out = []
    for line in (ROOT / "cells" / "TH22_1" / "TH22_1.cdl").read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("M"):
            line = "X" + line
        out.append(line)
    p = tmp_path / "TH22_1.spice"
    p.write_text("\n".join(out) + "\n")
    return p


def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH: these tests need it"


def own_deck(folder: Path, text: str) -> str:
    """A deck of a test's own, not written by decks.py, run in `folder` with the kit's .spiceinit; its stdout."""
    folder.mkdir()
    shutil.copy(Path(pdk_root()) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = {"PATH": "/usr/local/bin:/usr/bin:/bin", "PDK_ROOT": pdk_root(), "PDK": "ihp-sg13g2"}
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, check=True, capture_output=True,
                          text=True).stdout


def run_deck(d: dk.Deck, netlist: Path, folder: Path) -> dict[str, float]:
    text = dk.write(d, netlist, ("A", "B", "Y", "VDD", "VSS"), pdk_root())
    r = Run(folder, text)
    run_all([r], 1)
    kinds = {}
    for cp in d.copies:
        kinds.update(dk.measures(d, cp))
    vals, _ = parse(r.log.read_text(), kinds, str(folder), dk.MAX_POINTS)
    flow.check_rails(d, vals, str(folder))
    return vals


def crossing(t: list[float], v: list[float], level: float, rising: bool, after: float) -> float:
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def fine_step_figures(net: Path, folder: Path, corner, slew_ns: float, load_ff: float, step_ps: float) -> dict:
    """Delay and slew (ns) of TH22_1's A rising and falling at one entry, from a deck of the test's own at a
    fixed step: B rises at 1 ns, A rises at 5 ns (Y rises); B falls at 10 ns, A falls at 15 ns (Y falls)."""
    vdd, ramp = corner.vdd, slew_ns / 0.6
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    own_deck(folder, f"""* second simulation of TH22_1 at {corner.name}
.lib {models}/cornerMOSlv.lib mos_{corner.process}
.include {net}
.temp {corner.temp_c:g}
vdd vdd 0 {vdd}
va a 0 pwl(0 0 5n 0 {5 + ramp}n {vdd} 15n {vdd} {15 + ramp}n 0)
vb b 0 pwl(0 0 1n 0 1.031n {vdd} 10n {vdd} 10.031n 0)
x1 a b y vdd 0 TH22_1
c1 y 0 {load_ff:g}f
.control
set num_threads=1
tran {step_ps:g}p 20n 0 {step_ps:g}p
set wr_singlescale
wrdata waves.txt v(a) v(y)
quit
.endc
.end
""")
    t, va, vy = [], [], []
    for line in (folder / "waves.txt").read_text().split("\n"):
        f = line.split()
        if len(f) == 3:
            t.append(float(f[0]) * 1e9)
            va.append(float(f[1]))
            vy.append(float(f[2]))
    ref = {}
    for edge, t0, up in (("rise", 5.0, True), ("fall", 15.0, False)):
        ta = crossing(t, va, vdd / 2, up, t0 - 0.01)
        ty = crossing(t, vy, vdd / 2, up, t0 - 0.01)
        lo, hi = (0.2 * vdd, 0.8 * vdd) if up else (0.8 * vdd, 0.2 * vdd)
        ref[edge] = (ty - ta, crossing(t, vy, hi, up, t0 - 0.01) - crossing(t, vy, lo, up, t0 - 0.01))
    return ref


def test_delay_and_slew_against_a_second_simulation(tmp_path):
    """The characteriser's delay and slew at entry (1, 1), tt, both edges of A, against a deck of the test's
    own, not written by decks.py (1 ps fixed step, waveforms read back and crossed in Python). Rise and fall
    differ by more than the tolerance here, so a swapped edge fails, and so does a factor of 2."""
    need_ngspice()
    net = schematic(tmp_path)
    corner = CORNERS["tt"]
    cands = candidates(TH22, "A")
    got = {}
    for edge in ("rise", "fall"):      # one deck per arc, as the grid decks are
        d = dk.plan(TH22, corner, "grid", edge, [dk.Copy("1_1", cands[edge][0], 1, 1)])
        fig = flow.arc_figures(d, run_deck(d, net, tmp_path / edge), edge)
        got[edge] = (fig["delay"][(1, 1)], fig["slew"][(1, 1)])

    # Second simulation at a fixed 1 ps step; ramps of 0.0966 / 0.6 ns, 23.4 fF on Y
    ref = fine_step_figures(net, tmp_path / "second", corner, 0.0966, 23.4, 1.0)
    for edge in ("rise", "fall"):
        for n, what in ((0, "delay"), (1, "slew")):
            a, b = got[edge][n], ref[edge][n]
            assert abs(a - b) <= max(0.001, 0.01 * b), f"{edge} {what}: characteriser {a:.4f} ns, second {b:.4f} ns"
    # rise and fall are told apart at this tolerance
    for n in (0, 1):
        assert abs(ref["rise"][n] - ref["fall"][n]) > 2 * max(0.001, 0.01 * ref["rise"][n])


def test_fastest_entry_against_a_quarter_picosecond_step(tmp_path, monkeypatch):
    """The characteriser's delay and slew at its fastest entry, 18.6 ps into 1 fF at tt, both edges of A,
    within 0.3 ps of a deck of the test's own at a fixed 0.25 ps step. Run at the largest step alone (ngspice's
    default truncation-error control), the same deck reads the falling slew more than 0.3 ps long, so the
    test tells the two apart. Rise and fall slews differ by more than twice the bound, so a swapped edge fails
    too."""
    need_ngspice()
    net = schematic(tmp_path)
    corner = CORNERS["tt"]
    cands = candidates(TH22, "A")
    ref = fine_step_figures(net, tmp_path / "second", corner, dk.SLEWS_NS[0], dk.LOADS_PF[0] * 1e3, 0.25)
    print(f"0.25 ps step: rise {ref['rise']}, fall {ref['fall']} ns")

    def figures(tag: str) -> dict:
        got = {}
        for edge in ("rise", "fall"):
            d = dk.plan(TH22, corner, "grid", edge, [dk.Copy("0_0", cands[edge][0], 0, 0)])
            fig = flow.arc_figures(d, run_deck(d, net, tmp_path / f"{tag}_{edge}"), edge)
            got[edge] = (fig["delay"][(0, 0)], fig["slew"][(0, 0)])
        return got

    got = figures("tightened")
    for edge in ("rise", "fall"):
        for n, what in ((0, "delay"), (1, "slew")):
            a, b = got[edge][n], ref[edge][n]
            assert abs(a - b) <= 0.0003, f"{edge} {what}: characteriser {a * 1e3:.3f} ps, second {b * 1e3:.3f} ps"
    assert abs(ref["rise"][1] - ref["fall"][1]) > 2 * 0.0003
    monkeypatch.setattr(dk, "TRAN_OPTIONS", "")
    loose = figures("loose")
    print(f"largest step alone: fall slew {loose['fall'][1] * 1e3:.3f} ps against {ref['fall'][1] * 1e3:.3f} ps")
    assert abs(loose["fall"][1] - ref["fall"][1]) > 0.0003


def test_energy_and_leakage_against_hand_calculation(tmp_path):
    """Energy: between 1 fF and 300 fF, the charge from the supply on an output rise grows by delta C x VDD
    (hand: 0.299 pF x 1.2 V = 0.3588 pC), and the internal energy, which subtracts C VDD^2, stays within
    5 % of delta C VDD^2 (0.4306 pJ): a missing or doubled subtraction moves it by 100 %. Leakage: the
    deck's forced state A=B=1 against a plain .op deck of the test's own: the power from the supply and both inputs
    (their gate current is a third of the total here, so leaving them out fails)."""
    need_ngspice()
    net = schematic(tmp_path)
    corner = CORNERS["tt"]
    cand = candidates(TH22, "A")["rise"][0]
    copies = [dk.Copy("small", cand, 0, 0), dk.Copy("big", cand, 0, 6),
              dk.Copy("s111", Candidate("", "none", (1, 1), 1), 0, 0)]
    d = dk.plan(TH22, corner, "grid", "e", copies[:2])
    vals = run_deck(d, net, tmp_path / "e")
    dq = -(vals["q_big"] - vals["q_small"])
    assert dq == pytest.approx(0.299e-12 * 1.2, rel=0.03)
    e = {cp.key: None for cp in copies[:2]}
    window = (d.tstop_ns - dk.END_NS - d.t0_ns) * 1e-9
    for k in e:
        supplied = -vals[f"q_{k}"] * 1.2
        leak = -0.5 * (vals[f"la_{k}"] + vals[f"lb_{k}"]) * 1.2 * window
        cl = {"small": 0.001e-12, "big": 0.3e-12}[k]
        e[k] = supplied - leak - cl * 1.44
    assert abs(e["big"] - e["small"]) < 0.05 * 0.299e-12 * 1.44
    # the same through arc_figures, in pJ
    fig = flow.arc_figures(d, vals, "e")
    assert fig["energy"][(0, 6)] == pytest.approx(e["big"] * 1e12, rel=1e-9)

    pd = dk.plan(TH22, corner, "pins", "p", [copies[2]])
    pv = run_deck(pd, net, tmp_path / "p")
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    out = own_deck(tmp_path / "op", f"""* plain operating point of TH22_1, A = B = 1
.lib {models}/cornerMOSlv.lib mos_tt
.include {net}
.temp 27
vdd vdd 0 1.2
va a 0 1.2
vb b 0 1.2
x1 a b y vdd 0 TH22_1
.control
op
print i(vdd) i(va) i(vb)
quit
.endc
.end
""")
    cur = {n: float(next(l for l in out.splitlines() if l.startswith(f"i({n})")).split("=")[1])
           for n in ("vdd", "va", "vb")}
    p_op = -1.2 * (cur["vdd"] + cur["va"] + cur["vb"]) * 1e12
    assert flow.leakage_pw(TH22, copies[2], pv, corner) == pytest.approx(p_op, rel=0.01)
    assert -1.2 * cur["vdd"] * 1e12 < 0.8 * p_op


# ---------------------------------------------------------------------------------------------------------
# Model

def test_table_refuses_nan_and_a_short_grid():
    from clockless_bridge.characterise.model import Table
    ok = tuple(tuple(1.0 for _ in dk.LOADS_PF) for _ in dk.SLEWS_NS)
    Table(dk.SLEWS_NS, dk.LOADS_PF, ok)
    with pytest.raises(ModelError, match="not finite"):
        Table(dk.SLEWS_NS, dk.LOADS_PF, ok[:-1] + ((math.nan,) + ok[-1][1:],))
    with pytest.raises(ModelError, match="not finite"):
        Table((math.nan,) + dk.SLEWS_NS[1:], dk.LOADS_PF, ok)
    with pytest.raises(ModelError, match="4 points"):
        Table(dk.SLEWS_NS[:4], dk.LOADS_PF, ok[:4])


# ---------------------------------------------------------------------------------------------------------
# Checks on each run's figures, just inside and just past their limits (synthetic measurements)

def one_copy_deck():
    cand = candidates(TH22, "A")["rise"][0]          # A rises with B = 1: Y from 0 to 1
    return dk.plan(TH22, CORNERS["tt"], "grid", "g", [dk.Copy("0_0", cand, 0, 0)])


def test_rails_at_five_percent():
    d = one_copy_deck()
    vdd = 1.2
    flow.check_rails(d, {"ya_0_0": 0.049 * vdd, "yb_0_0": 0.951 * vdd}, "ok")
    with pytest.raises(RunError, match="at T0"):
        flow.check_rails(d, {"ya_0_0": 0.051 * vdd, "yb_0_0": vdd}, "start")
    with pytest.raises(RunError, match="at the end"):
        flow.check_rails(d, {"ya_0_0": 0.0, "yb_0_0": 0.949 * vdd}, "end")


def test_arc_figures_refuse_a_nonpositive_delay_or_slew():
    d = one_copy_deck()
    good = {"d_0_0": 1e-10, "s_0_0": 3e-11, "q_0_0": -1e-14, "la_0_0": -1e-10, "lb_0_0": -1e-10}
    fig = flow.arc_figures(d, good, "ok")
    # hand, in pJ: 1e-14 C x 1.2 V = 12 fJ from the supply, less 1.2 V x 0.1 nA over the window, less
    # 1 fF x 1.44 V^2 (the load charged on a rise): 10.56 fJ
    window = d.tstop_ns - dk.END_NS - d.t0_ns
    assert fig["energy"][(0, 0)] == pytest.approx(1e12 * (12e-15 - 1.2e-10 * window * 1e-9 - 1.44e-15), rel=1e-9)
    assert fig["energy"][(0, 0)] == pytest.approx(0.01056, abs=1e-5)
    assert fig["delay"][(0, 0)] == pytest.approx(0.1)
    for bad in ({"d_0_0": 0.0}, {"s_0_0": -1e-12}):
        with pytest.raises(RunError, match="not both positive"):
            flow.arc_figures(d, {**good, **bad}, "bad")


def test_pin_figures_refuse_a_wrong_sign_and_a_nonpositive_leakage():
    corner = CORNERS["tt"]
    copies = flow.pins_copies(TH22)
    d = dk.plan(TH22, corner, "pins", "p", copies)
    vals = {}
    for cp in copies:
        if cp.cand.in_edge == "none":
            vals[f"lk_{cp.key}"] = -1e-10
            for p in TH22.inputs:
                vals[f"li_{p.lower()}_{cp.key}"] = 0.0
        else:
            vals[f"qin_{cp.key}"] = -4e-15 if cp.cand.in_edge == "rise" else 4e-15
    pins, leaks = flow.pins_figures(TH22, d, vals, "ok")
    assert pins[0].capacitance_pf == pytest.approx(4e-15 / 1.2 * 1e12)
    assert leaks[0].value_pw == pytest.approx(120.0)
    rise = next(cp.key for cp in copies if cp.cand.in_edge == "rise")
    with pytest.raises(RunError, match="wrong sign"):
        flow.pins_figures(TH22, d, {**vals, f"qin_{rise}": 4e-15}, "sign")
    leak = next(cp.key for cp in copies if cp.cand.in_edge == "none")
    with pytest.raises(RunError, match="not positive"):
        flow.pins_figures(TH22, d, {**vals, f"lk_{leak}": 0.0}, "leak")


def test_pool_follows_the_cpus_this_process_may_use():
    import os
    from clockless_bridge.characterise.run import nproc
    assert nproc() == len(os.sched_getaffinity(0))


def test_every_side_state_over_the_grid_on_the_kits_xor(tmp_path, monkeypatch):
    """The flow run whole on sg13g2_xor2_1 (the kit's schematic netlist, copied into tmp_path at run time),
    which has two side states for each output edge of each input: each gets a grid deck of its own, and each
    entry holds the delay of the side state slowest there with that side state's slew. A 5 x 5 grid keeps
    it short."""
    need_ngspice()
    import json
    from clockless_bridge.characterise.liberty import read_library, write_library
    from clockless_bridge.characterise.model import Library
    from clockless_bridge.characterise.run import nproc
    monkeypatch.setattr(dk, "SLEWS_NS", dk.SLEWS_NS[:5])
    monkeypatch.setattr(dk, "LOADS_PF", dk.LOADS_PF[:5])
    kit = Path(pdk_root()) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    text = (kit / "spice" / "sg13g2_stdcell.spice").read_text()
    start = text.index(".subckt sg13g2_xor2_1 ")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "sg13g2_xor2_1.spice").write_text(text[start:text.index(".ends", start) + 5] + "\n")
    xor = CellSpec("sg13g2_xor2_1", ("A", "B"), "X", function="(A&!B)|(!A&B)")
    assert [len(v) for v in candidates(xor, "A").values()] == [2, 2]
    out = flow.characterise([xor], [CORNERS["tt"]], tmp_path / "char", tmp_path / "extracted",
                            {"sg13g2_xor2_1": kit / "lef" / "sg13g2_stdcell.lef"}, nproc())
    assert out.decks["tt"] == 2 * 2 * 2 + 1             # two side states of each edge of each input, pins
    runs = (tmp_path / "char" / "runs.txt").read_text().splitlines()
    assert len(runs) == 9 and sum("_grid_A_rise_s" in r for r in runs) == 2
    cell = out.cells[("sg13g2_xor2_1", "tt")]
    arc = next(a for a in cell.arcs if a.related_pin == "A")
    assert arc.sense == "non_unate"
    cands = candidates(xor, "A")["rise"]
    saved = [tmp_path / "char" / f"sg13g2_xor2_1_tt_grid_A_rise_s{n}" / "figures.json" for n in (1, 2)]
    vals = [json.loads(f.read_text())["values"] for f in saved]
    for i in range(5):
        for j in range(5):
            d = [v[f"d_{i}_{j}"] * 1e9 for v in vals]
            k = 0 if d[0] >= d[1] else 1
            assert arc.cell_rise.at(i, j) == pytest.approx(d[k], rel=1e-9)
            assert arc.rise_transition.at(i, j) == pytest.approx(vals[k][f"s_{i}_{j}"] * 1e9, rel=1e-9)
            assert arc.side_rise[i][j] == cands[k].side(xor)
    text = write_library(Library(CORNERS["tt"], (cell,)))       # non_unate arcs write and read back
    assert write_library(read_library(text, "xor")) == text


# ---------------------------------------------------------------------------------------------------------
# Progress of long steps

def progress_lines(planned: int, finish: int, add_after: dict[int, int] | None = None) -> list[str]:
    import io
    from clockless_bridge.characterise.run import Progress
    out = io.StringIO()
    p = Progress("x", planned, out=out, clock=lambda: 0.0)
    for n in range(1, finish + 1):
        p.finished(f"r{n}")
        if add_after and n in add_after:
            p.add(add_after[n])
    return out.getvalue().splitlines()


def test_progress_prints_at_least_every_tenth_and_at_the_last():
    lines = progress_lines(25, 25)
    done = [int(line.split()[1]) for line in lines]
    assert done == [3, 5, 8, 10, 13, 15, 18, 20, 23, 25]
    assert max(b - a for a, b in zip([0] + done, done)) <= 3        # ceil(25 / 10)
    assert lines[-1] == "x: 25 of 25 runs done (100 %), 0.0 min, last r25"


def test_progress_of_fewer_than_ten_runs_prints_each():
    assert [int(line.split()[1]) for line in progress_lines(4, 4)] == [1, 2, 3, 4]


def test_progress_counts_runs_added_on_the_way():
    lines = progress_lines(10, 12, add_after={5: 2})
    assert lines[-1].startswith("x: 12 of 12 runs done (100 %)")
    assert all("of 10" in line for line in lines[:5]) and all("of 12" in line for line in lines[5:])


def test_progress_refuses_a_run_past_the_plan():
    with pytest.raises(RuntimeError, match="run 3 finished of 2 planned"):
        progress_lines(2, 3)


# ---------------------------------------------------------------------------------------------------------
# Energy only from a settled window

def th22_rise_deck(keys=("0_0", "6_6"), lengthened: int = 0) -> dk.Deck:
    cand = candidates(TH22, "A")["rise"][0]                     # A=0 B=1 Y=0 -> A=B=1, Y=1
    copies = [dk.Copy(k, cand, int(k[0]), int(k[2])) for k in keys]
    return dk.plan(TH22, CORNERS["ss"], "grid", "g", copies, lengthened)


LEAK = {"s111": -0.45e-9, "s000": -0.5e-9}       # supply currents of two end states (A), the source's sign


@pytest.mark.parametrize("excess_na, listed", [
    (10.01, True), (-10.01, True),           # just past the bound, above and below the end state's current
    (9.99, False), (-9.99, False),           # just inside it, on each side
])
def test_unsettled_just_past_the_bound_on_each_side(excess_na, listed):
    d = th22_rise_deck()
    vals = {"lb_0_0": LEAK["s111"], "lb_6_6": LEAK["s111"] + excess_na * 1e-9}
    got = flow.unsettled(d, vals, LEAK, "g")
    assert (got.keys() == {"6_6"}) if listed else not got
    if listed:
        assert got["6_6"] == pytest.approx(excess_na * 1e-9)


def test_unsettled_compares_with_the_end_states_leakage_not_another():
    d = th22_rise_deck()
    vals = {"lb_0_0": LEAK["s000"], "lb_6_6": LEAK["s111"]}         # 0_0 ends at s000's level: 0.05 nA off
    assert not flow.unsettled(d, vals, LEAK, "g")
    far = {"s111": -20e-9, "s000": -0.45e-9}                        # the same values, the states' swapped
    assert flow.unsettled(d, {"lb_0_0": -0.45e-9, "lb_6_6": -0.45e-9}, far, "g").keys() == {"0_0", "6_6"}


@pytest.mark.parametrize("vals, leaks, says", [
    ({"lb_0_0": -0.45e-9}, LEAK, "no supply current at the window's end"),
    ({"lb_0_0": -0.45e-9, "lb_6_6": math.nan}, LEAK, "not finite"),
    ({"lb_0_0": -0.45e-9, "lb_6_6": -0.45e-9}, {"s000": -0.5e-9}, "no leakage current of its end state A=1 B=1 Y=1"),
])
def test_unsettled_refuses_a_missing_or_garbled_current(vals, leaks, says):
    with pytest.raises(RunError, match=says):
        flow.unsettled(th22_rise_deck(), vals, leaks, "g")


def test_leak_currents_refuse_a_missing_or_garbled_trace():
    pd = dk.plan(TH22, CORNERS["ss"], "pins", "p", [c for c in flow.pins_copies(TH22) if c.cand.in_edge == "none"])
    ok = {f"lk_{c.key}": -1e-10 for c in pd.copies}
    assert set(flow.leak_currents(pd, ok, "p")) == {c.key for c in pd.copies} == {
        "s000", "s010", "s100", "s011", "s101", "s111"}
    with pytest.raises(RunError, match="no leakage current lk_s000"):
        flow.leak_currents(pd, {k: v for k, v in ok.items() if k != "lk_s000"}, "p")
    with pytest.raises(RunError, match="not finite"):
        flow.leak_currents(pd, {**ok, "lk_s000": math.inf}, "p")


def test_parse_refuses_a_missing_or_garbled_end_current():
    kinds = {**KINDS, "lb_0_0": "range"}
    good = read("ok.out") + "lb_0_0              =  -4.5e-10 from=  1.4e-08 to=  1.45e-08\n"
    assert parse(good, kinds, "ok", 3000)[0]["lb_0_0"] == pytest.approx(-4.5e-10)
    with pytest.raises(RunError, match="lb_0_0 absent"):
        parse(read("ok.out"), kinds, "no lb", 3000)
    with pytest.raises(RunError, match="lb_0_0: garbled line"):
        parse(read("ok.out") + "lb_0_0              =  -4.5e-1o from=  1.4e-08 to=  1.45e-08\n", kinds, "bad", 3000)


def test_lengthen_runs_the_unsettled_copies_later_and_stops_at_the_limits(monkeypatch):
    d = th22_rise_deck()
    ramp = dk.SLEWS_NS[6] / 0.6
    assert d.tstop_ns == pytest.approx(d.t0_ns + ramp + dk.SETTLE_NS) and d.tran_max_ns == dk.TRAN_MAX_NS
    l1 = flow.lengthen(d, {"6_6": -2e-7}, "g")
    assert l1.name == "g_l1" and [c.key for c in l1.copies] == ["6_6"] and l1.lengthened == 1
    assert l1.t0_ns == d.t0_ns and l1.tstop_ns == pytest.approx(d.t0_ns + ramp + 2 * dk.SETTLE_NS)
    assert l1.tran_max_ns == dk.ENERGY_TRAN_MAX_NS
    # copies whose ramps are shorter than the deck's still count from the deck's slowest ramp
    assert flow.lengthen(d, ["0_0"], "g").tstop_ns == pytest.approx(l1.tstop_ns)
    l2 = flow.lengthen(l1, ["6_6"], "g")
    assert l2.name == "g_l2" and l2.tstop_ns == pytest.approx(d.t0_ns + ramp + 4 * dk.SETTLE_NS)
    with pytest.raises(flow.CharacteriseError, match="not settled after 2 lengthenings"):
        flow.lengthen(l2, ["6_6"], "g")
    # a lengthened deck whose stop needs more time points than the limit is not run
    need = dk.least_points(l2)
    assert need == math.ceil(l2.tstop_ns / dk.ENERGY_TRAN_MAX_NS - 1e-9)
    monkeypatch.setattr(dk, "MAX_POINTS", need - 1)
    with pytest.raises(flow.CharacteriseError, match=f"needs at least {need} time points"):
        flow.lengthen(l1, ["6_6"], "g")
    monkeypatch.setattr(dk, "MAX_POINTS", need)
    assert flow.lengthen(l1, ["6_6"], "g").name == "g_l2"


def test_lengthened_figures_take_energy_only():
    """A lengthened deck's delay and slew are not the table's: only its energy replaces the first run's."""
    d = th22_rise_deck()
    l1 = flow.lengthen(d, ["6_6"], "g")
    first = {"d_0_0": 1e-10, "s_0_0": 2e-10, "q_0_0": -1e-14, "la_0_0": -1e-9, "lb_0_0": -1e-9,
             "d_6_6": 2e-9, "s_6_6": 3e-9, "q_6_6": -3e-13, "la_6_6": -1e-9, "lb_6_6": -2e-7}
    again = {"d_6_6": 2.5e-9, "s_6_6": 3.5e-9, "q_6_6": -4e-13, "qh_6_6": -2.9e-13, "la_6_6": -1e-9,
             "lb_6_6": -1e-9}
    a = flow.arc_figures(d, first, "g")
    b = flow.arc_figures(l1, again, "g_l1", first)
    f = flow.merge_figures([(d, a), (l1, b)])
    assert f["delay"][(6, 6)] == pytest.approx(2.0) and f["slew"][(6, 6)] == pytest.approx(3.0)
    assert f["energy"][(6, 6)] == b["energy"][(6, 6)] != a["energy"][(6, 6)]
    assert f["energy"][(0, 0)] == a["energy"][(0, 0)]


def test_lengthened_step_keeps_the_energy(tmp_path, monkeypatch):
    """A lengthened deck runs at ENERGY_TRAN_MAX_NS (20 ps) and gives only the charge after the first window;
    the first run's charge up to there is at TRAN_MAX_NS (10 ps). TH22_1's schematic at ss, A rising, four
    grid entries: within 0.2 % of the lengthened deck run whole at 10 ps. Taking the whole charge from the
    20 ps run read 0.9 % low at 18.6 ps and 1 fF, 0.4 % at 329.4 ps and 300 fF (during this build)."""
    need_ngspice()
    net = schematic(tmp_path)
    keys = ["0_0", "0_6", "3_6", "6_6"]
    d = th22_rise_deck(keys)
    first = run_deck(d, net, tmp_path / "first")
    l1 = flow.lengthen(d, keys, "g")
    assert l1.tran_max_ns == 0.02 and l1.head_end_ns == pytest.approx(d.tstop_ns - dk.END_NS)
    e20 = flow.arc_figures(l1, run_deck(l1, net, tmp_path / "s20"), "s20", first)["energy"]
    monkeypatch.setattr(dk, "ENERGY_TRAN_MAX_NS", dk.TRAN_MAX_NS)
    assert l1.tran_max_ns == 0.01
    v10 = run_deck(l1, net, tmp_path / "s10")
    e10 = flow.arc_figures(l1, {**v10, **{f"qh_{k}": 0.0 for k in keys}}, "s10",
                           {f"q_{k}": 0.0 for k in keys})["energy"]          # the 10 ps run's whole charge
    for k in e10:
        assert e20[k] == pytest.approx(e10[k], rel=0.002), (k, e20[k], e10[k])


def test_lengthened_energy_needs_the_first_runs_charge():
    d = th22_rise_deck(("6_6",))
    l1 = flow.lengthen(d, ["6_6"], "g")
    vals = {"d_6_6": 2e-9, "s_6_6": 3e-9, "q_6_6": -4e-13, "qh_6_6": -3e-13, "la_6_6": -1e-9, "lb_6_6": -1e-9}
    with pytest.raises(RunError, match="needs its first run's charge"):
        flow.arc_figures(l1, vals, "g_l1")
    with pytest.raises(RunError, match="no charge of the first run"):
        flow.arc_figures(l1, vals, "g_l1", {"q_0_0": -1e-13})
    # the first run's charge to the window's end and this run's after it: -3.1e-13 + (-4e-13 + 3e-13)
    e = flow.arc_figures(l1, vals, "g_l1", {"q_6_6": -3.1e-13})["energy"][(6, 6)]
    window = (l1.tstop_ns - dk.END_NS - l1.t0_ns) * 1e-9
    hand = (4.1e-13 * 1.08 - 1e-9 * 1.08 * window - 0.3e-12 * 1.08 ** 2) * 1e12
    assert e == pytest.approx(hand, rel=1e-9)


def test_settled_energy_against_a_second_simulation_four_times_later(tmp_path):
    """TH22_1's schematic at ss, A rising at 2507.4 ps into 300 fF: 6 ns after the ramp the supply still
    gives the load about 0.2 uA, so the copy must be lengthened; the lengthened figure is compared with a
    deck of the test's own that stops 24 ns after the ramp (four times later) and takes its leakage from the
    current at its stop. The first window's figure lies over 15 % below, so a figure from an unsettled
    window fails."""
    need_ngspice()
    net = schematic(tmp_path)
    corner = CORNERS["ss"]
    d = th22_rise_deck(("6_6",))
    vals = run_deck(d, net, tmp_path / "g")
    pd = dk.plan(TH22, corner, "pins", "p", [dk.Copy("s111", Candidate("", "none", (1, 1), 1), 0, 0)])
    leaks = flow.leak_currents(pd, run_deck(pd, net, tmp_path / "p"), "p")
    bad = flow.unsettled(d, vals, leaks, "g")
    assert bad.keys() == {"6_6"} and abs(bad["6_6"]) > 10 * dk.SETTLE_A
    first = flow.arc_figures(d, vals, "g")["energy"][(6, 6)]
    l1 = flow.lengthen(d, bad, "g")
    vals1 = run_deck(l1, net, tmp_path / "g_l1")
    assert not flow.unsettled(l1, vals1, leaks, "g_l1")
    settled = flow.arc_figures(l1, vals1, "g_l1", vals)["energy"][(6, 6)]

    vdd, ramp = corner.vdd, dk.SLEWS_NS[6] / 0.6
    t0 = 5.0
    stop = t0 + ramp + 4 * dk.SETTLE_NS
    models = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    out = own_deck(tmp_path / "second", f"""* second simulation of TH22_1 at ss: A rises with B at 1, Y from 0
.lib {models}/cornerMOSlv.lib mos_ss
.include {net}
.temp 125
vdd vdd 0 {vdd}
va a 0 pwl(0 0 {t0}n 0 {t0 + ramp}n {vdd})
vb b 0 pwl(0 0 1n 0 1.031n {vdd})
x1 a b y vdd 0 TH22_1
c1 y 0 300f
.control
set num_threads=1
tran 10p {stop + 0.1}n 0 10p
meas tran q integ i(vdd) from={t0}n to={stop}n
meas tran iend find i(vdd) at={stop}n
print q iend
quit
.endc
.end
""")
    got = {}
    for line in out.splitlines():
        f = line.split()
        if len(f) == 3 and f[0] in ("q", "iend") and f[1] == "=":
            got[f[0]] = float(f[2])
    assert got.keys() == {"q", "iend"}, out[-2000:]
    second = (-(got["q"] - got["iend"] * (stop - t0) * 1e-9) * vdd - 0.3e-12 * vdd * vdd) * 1e12   # pJ
    assert settled == pytest.approx(second, rel=0.02), (first, settled, second)
    assert first < 0.85 * second, (first, settled, second)


@pytest.mark.xfail(strict=True, reason="listed miss, signoff/pending release1:energy_window_start: 4 ns after the "
                   "sequence's last edge an inner node still draws 11 nA, which the leakage taken off at T0 counts")
def test_energy_does_not_depend_on_the_time_before_t0(tmp_path, monkeypatch):
    """TH22_1's schematic at ss, B rising at 18.6 ps into 1 fF from A=1 B=0 Y=0 (A rose at 1 ns), in a deck
    with the grid deck's stop: the energy with the characteriser's PREP_NS (4 ns from A's edge to T0) against
    the same copy with 24 ns. The window's start belongs to a settled window as much as its end: within
    0.5 %. Measured during this build: 4.754 against 4.805 fJ, 1.1 % low; the supply current over the
    0.5 ns before T0 is 11.4 nA with 4 ns and 2.1 nA with 24 ns (decks of these copies outside the
    repository, during this build)."""
    need_ngspice()
    net = schematic(tmp_path)
    cand = next(c for c in candidates(TH22, "B")["rise"] if c.side(TH22) == "A=1 B=0 Y=0")
    e = {}
    for prep in (dk.PREP_NS, 24.0):
        monkeypatch.setattr(dk, "PREP_NS", prep)
        # with the grid deck's stop: 6 ns after the slowest ramp (the copy 6_0's)
        d = dk.plan(TH22, CORNERS["ss"], "grid", f"p{prep:g}", [dk.Copy("0_0", cand, 0, 0), dk.Copy("6_0", cand, 6, 0)])
        r = Run(tmp_path / d.name, dk.write(d, net, ("A", "B", "Y", "VDD", "VSS"), pdk_root()))
        run_all([r], 1)
        kinds = {**dk.measures(d, d.copies[0]), **dk.measures(d, d.copies[1])}
        vals, _ = parse(r.log.read_text(), kinds, d.name, 10 * dk.MAX_POINTS)
        e[prep] = flow.arc_figures(d, vals, d.name)["energy"][(0, 0)]
    assert e[4.0] == pytest.approx(e[24.0], rel=0.005), e
