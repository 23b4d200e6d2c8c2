"""Tests of the hysteresis proof (src/clockless_bridge/hysteresis.py): the reference model, the covering
stream, the comparators of the Verilog and ngspice runs, the pending check.

The ngspice tests run streams on TH22_1's schematic (cells/TH22_1/TH22_1.cdl, converted to X devices),
since the extracted netlist exists only after `make extract`; each stream takes a few seconds.
"""

from __future__ import annotations

import itertools
import math
import shutil
import struct
import tomllib
from pathlib import Path

import pytest

from clockless_bridge import hysteresis as hy
from clockless_bridge.characterise.logic import CELLS as CHAR_CELLS
from clockless_bridge.characterise.model import CORNERS
from clockless_bridge.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
TH22, TH23, TH34W2 = hy.GATES["TH22_1"], hy.GATES["TH23_1"], hy.GATES["TH34W2_1"]
TT = CORNERS["tt"]


def v(bits: str) -> int:
    return int(bits, 2)


# ---------------------------------------------------------------------------------------------------------
# The reference model

def test_th22_sets_resets_and_holds():
    assert [TH22.next(v(b), 0) for b in ("00", "01", "10", "11")] == [0, 0, 0, 1]
    assert [TH22.next(v(b), 1) for b in ("00", "01", "10", "11")] == [0, 1, 1, 1]
    assert [TH22.holds(v(b)) for b in ("00", "01", "10", "11")] == [False, True, True, False]


def test_th34w2_gives_a_weight_two_and_the_others_one():
    # 2A + B + C + D >= 3 sets: A with any other sets; B C D together set; A alone or two of B C D hold
    sets = {b for b in map("".join, itertools.product("01", repeat=4)) if TH34W2.next(v(b), 0)}
    assert sets == {"1100", "1010", "1001", "1110", "1101", "1011", "1111", "0111"}
    holds = {b for b in map("".join, itertools.product("01", repeat=4)) if TH34W2.holds(v(b))}
    assert holds == {"1000", "0100", "0010", "0001", "0110", "0101", "0011"}


def test_reset_b_and_set_b_force_their_state():
    r = hy.Gate("TH22R_x", ("A", "B"), (1, 1), 2, reset_b="RESET_B")
    assert r.pins == ("A", "B", "RESET_B")
    assert r.next(v("110"), 0) == 0 and r.next(v("111"), 0) == 1 and r.next(v("101"), 1) == 1
    assert r.forcing(0) == v("001") and r.forcing(1) == v("111")
    s = hy.Gate("TH22S_x", ("A", "B"), (1, 1), 2, set_b="SET_B")
    assert s.next(v("000"), 0) == 1 and s.next(v("001"), 1) == 0


@pytest.mark.parametrize("args", [
    (("A", "B"), (1,), 2),              # a weight short
    (("A", "B"), (1, 1), 3),            # threshold past the sum
    (("A", "B"), (1, 1), 0),            # threshold below 1
    (("A", "B"), (1, 0), 1),            # a weight below 1
    (("A", "A"), (1, 1), 2),            # a pin twice
])
def test_gate_refuses_garbled_parameters(args):
    with pytest.raises(hy.HysteresisError):
        hy.Gate("bad", *args)


def test_gate_refuses_reset_and_set_together():
    with pytest.raises(hy.HysteresisError):
        hy.Gate("bad", ("A", "B"), (1, 1), 2, reset_b="RESET_B", set_b="SET_B")


def test_gates_agree_with_the_characterisers_statetables():
    """Two writings of each gate, one from weights here and one in the characteriser: equal on every vector
    and state."""
    for name, g in hy.GATES.items():
        c = CHAR_CELLS[name]
        assert c.inputs == g.pins
        for vec in itertools.product((0, 1), repeat=len(g.pins)):
            code = int("".join(map(str, vec)), 2)
            for q in (0, 1):
                assert g.next(code, q) == c.next(vec, q), (name, vec, q)


def test_every_library_gate_is_in_the_run():
    """Each threshold gate of the sign-off configuration has its reference model, and no other."""
    cfg = tomllib.loads((ROOT / "signoff" / "clockless_bridge.toml").read_text())
    gates = {c for c in cfg["library"]["cells"] if c.startswith("TH")}
    assert gates == set(hy.GATES)


def test_falling_inputs_go_first_design_review_dr4():
    # TH34W2_1 holding 1 under 0110, next 1000: B and C fall first (0000 resets), then A rises and holds 0
    assert TH34W2.step(v("0110"), v("1000"), 1) == (0, 0)
    # the same from 0: stays 0; and 1100 -> 1010 passes 1000 and holds 1 before C sets again
    assert TH34W2.step(v("0110"), v("1000"), 0) == (0, 0)
    assert TH34W2.step(v("1100"), v("1010"), 1) == (1, 1)


# ---------------------------------------------------------------------------------------------------------
# Coverage, counted by hand for the 2-input gate

def test_pairs_of_th22_counted_by_hand():
    # 4 vectors: 4^4 = 256 windows; 01 and 10 hold, so 2 x 4^3 = 128 windows begin with a hold vector and
    # are needed from both states: 256 + 128 = 384 pairs
    assert len(hy.needed(TH22)) == 384
    # TH34W2_1: 16^4 = 65,536 windows, 7 hold vectors x 16^3 = 28,672 from the second state (architecture
    # section 11's ~94,000 steps)
    assert len(hy.needed(TH34W2)) == 94208


def test_coverage_of_a_short_th22_stream_counted_by_hand():
    s = [v(b) for b in ("11", "10", "01", "01", "01", "01")]
    # windows: 11 10 01 01 (11 sets: no start state); 10 01 01 01 under 1 (from 11 only A... B falls, holds 1);
    # 01 01 01 01 under 0, since 10 -> 01 passes 00, which resets
    assert hy.covered(TH22, s) == {
        (None, v("11"), v("10"), v("01"), v("01")),
        (1, v("10"), v("01"), v("01"), v("01")),
        (0, v("01"), v("01"), v("01"), v("01")),
    }
    assert hy.covered(TH22, s[:3]) == set()            # shorter than a window


def test_stream_covers_every_pair_from_the_reset_vector():
    for g, steps in ((TH22, 567), (TH23, 7729)):
        s = hy.stream(g)
        assert s[:3] == [g.forcing(0)] * 3
        assert hy.covered(g, s) == hy.needed(g)
        assert len(s) == steps          # 3 + 564 and 3 + 7,726: the least-cost flow's walks, made again


def test_stream_size_limit_just_past():
    per = (1 + len(TH34W2.pins) + 2) * 8         # time, A B C D, YB, Y
    steps = hy.MAX_STREAM_BYTES // per
    while hy.raw_bytes(TH34W2, steps) > hy.MAX_STREAM_BYTES:
        steps -= 1
    assert hy.check_size(TH34W2, steps) <= hy.MAX_STREAM_BYTES
    with pytest.raises(hy.HysteresisError):
        hy.check_size(TH34W2, steps + 1)
    # TH34W2_1's stream, 127,011 steps in 32 runs, counted by hand: the first run simulates steps 0 to 4,098
    # (4,100 samples with the operating point), the next 30 the step before their 4,096 and 3 after (4,101),
    # the last steps 126,975 to 127,010 (37): 127,167 samples of 56 bytes
    assert hy.raw_bytes(TH34W2, 127011) == (4100 + 30 * 4101 + 37) * per == 7121352


# ---------------------------------------------------------------------------------------------------------
# The ngspice side: edges, the raw file, the comparator

def test_rises_start_after_falls_have_ended():
    from clockless_bridge.characterise import decks as dk
    assert hy.RISE_AT_NS > hy.FALL_AT_NS + dk.full_ramp_ns(hy.SLEW_NS)
    assert hy.RISE_AT_NS + dk.full_ramp_ns(hy.SLEW_NS) < hy.STEP_NS
    w = hy.pwl(TH22, [v("10"), v("01")], 1.2)
    nums = w["A"].replace("+", " ").split()
    assert nums[2:] == [f"{hy.STEP_NS + hy.FALL_AT_NS:.4f}n", "1.2",
                        f"{hy.STEP_NS + hy.FALL_AT_NS + dk.full_ramp_ns(hy.SLEW_NS):.4f}n", "0"]
    nums = w["B"].replace("+", " ").split()
    assert nums[2] == f"{hy.STEP_NS + hy.RISE_AT_NS:.4f}n"


@pytest.mark.parametrize("frac,want", [(0.0999, 0), (0.1001, None), (0.8999, None), (0.9001, 1)])
def test_level_just_past_each_limit(frac, want):
    assert hy.level(frac * 1.08, 1.08) == want


def model_rows(g: hy.Gate, vecs: list[int], vdd: float) -> list[list[float]]:
    qs = [0] + hy.trajectory(g, vecs)
    rows = []
    for k in range(len(vecs) + 1):
        vec = vecs[max(0, k - 1)]
        ins = [g.level(vec, p) * vdd for p in g.pins]
        rows.append([k * hy.STEP_NS * 1e-9, *ins, (1 - qs[k]) * vdd, qs[k] * vdd])
    return rows


def test_judge_finds_a_one_step_mismatch_in_each_direction():
    s = hy.stream(TH22)
    rows = model_rows(TH22, s, TT.vdd)
    assert hy.judge_spice(TH22, TT, s, 0, rows, "t")[0] == []
    qs = hy.trajectory(TH22, s)
    one = next(k for k, q in enumerate(qs) if q == 1)
    zero = next(k for k, q in enumerate(qs) if q == 0 and k > one)
    for k, volts in ((one, 0.0), (zero, TT.vdd), (one, 0.5 * TT.vdd)):
        bad = [list(r) for r in rows]
        bad[k + 1][-1] = volts
        got, words = hy.judge_spice(TH22, TT, s, 0, bad, "t")
        assert got == [k] and len(words) == 1
    assert hy.failed_pairs(TH22, s, [one]) >= 1


def test_judge_refuses_an_input_not_applied_a_misplaced_sample_and_a_short_file():
    s = hy.stream(TH22)
    rows = model_rows(TH22, s, TT.vdd)
    bad = [list(r) for r in rows]
    bad[5][1] = 0.5 * TT.vdd
    with pytest.raises(hy.HysteresisError, match="input A"):
        hy.judge_spice(TH22, TT, s, 0, bad, "t")
    bad = [list(r) for r in rows]
    bad[7][0] += 0.0011 * hy.STEP_NS * 1e-9
    with pytest.raises(hy.HysteresisError, match="sample 7"):
        hy.judge_spice(TH22, TT, s, 0, bad, "t")
    bad[7][0] -= 0.0002 * hy.STEP_NS * 1e-9       # 0.9e-3 of a step off: within
    hy.judge_spice(TH22, TT, s, 0, bad, "t")
    with pytest.raises(hy.HysteresisError, match="samples"):
        hy.judge_spice(TH22, TT, s, 0, rows[:-1], "t")


def raw(names: list[str], rows: list[list[float]], flags: str = "real") -> bytes:
    head = ["Title: t", "Date: x", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
            "\t0\ttime\ttime", *(f"\t{i + 1}\t{n}\tvoltage" for i, n in enumerate(names)), "Binary:", ""]
    return "\n".join(head).encode() + b"".join(struct.pack(f"<{len(r)}d", *r) for r in rows)


def test_read_raw_reads_and_refuses_garbled_files():
    names = ["v(a)", "v(y)"]
    rows = [[0.0, 0.0, 1.2], [3e-9, 1.2, 0.0]]
    assert [list(r) for r in hy.read_raw(raw(names, rows), names, 2, "t")] == rows
    with pytest.raises(hy.HysteresisError, match="truncated"):
        hy.read_raw(raw(names, rows)[:-8], names, 2, "t")
    with pytest.raises(hy.HysteresisError, match="variables"):
        hy.read_raw(raw(["v(a)", "v(yb)"], rows), names, 2, "t")
    with pytest.raises(hy.HysteresisError, match="points"):
        hy.read_raw(raw(names, rows), names, 3, "t")
    with pytest.raises(hy.HysteresisError, match="Binary"):
        hy.read_raw(raw(names, rows).replace(b"Binary:", b"Values:"), names, 2, "t")
    with pytest.raises(hy.HysteresisError, match="flags"):
        hy.read_raw(raw(names, rows, "complex"), names, 2, "t")
    with pytest.raises(hy.HysteresisError, match="not a number"):
        hy.read_raw(raw(names, [[0.0, math.nan, 1.2], rows[1]]), names, 2, "t")
    with pytest.raises(hy.HysteresisError):
        hy.read_raw(b"", names, 2, "t")


def schematic(tmp_path: Path, keeper_cut: bool = False) -> Path:
    """cells/TH22_1/TH22_1.cdl as ngspice reads it (M devices as X instances, '$' comments dropped); with
    keeper_cut, the Hold devices' Y gates on YB instead (the fault th22_keeper_cut's schematic)."""
    out = []
    for line in (ROOT / "cells" / "TH22_1" / "TH22_1.cdl").read_text().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if keeper_cut and line.split()[:1] in (["MN4"], ["MN6"], ["MP4"], ["MP6"]):
            f = line.split()
            assert f[2] == "Y"
            f[2] = "YB"
            line = " ".join(f)
        if line.startswith("M"):
            line = "X" + line
        out.append(line)
    d = tmp_path / "netlists"
    d.mkdir(parents=True, exist_ok=True)
    (d / "TH22_1.spice").write_text("\n".join(out) + "\n")
    return d


def run_plan(plan: hy.Plan) -> hy.SpiceResult:
    for s in plan.segments:
        hy.rn.prepare(s.run)
    return hy.collect(plan, [hy.run_segment(s) for s in plan.segments])


def test_stream_on_the_schematic_agrees_and_a_cut_keeper_does_not(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    # three runs of 200 steps, each from the model's state (.ic) at the step before it
    monkeypatch.setattr(hy, "SEGMENT_STEPS", 200)
    (good,) = hy.plan_spice([TH22], [TT], tmp_path / "good", schematic(tmp_path))
    assert [(s.start, s.stop) for s in good.segments] == [(0, 203), (199, 403), (399, 567)]
    r = run_plan(good)
    assert (r.steps, r.runs, r.needed, r.covered, r.mismatched_steps) == (567, 3, 384, 384, 0)
    assert r.raw_bytes < hy.raw_bytes(TH22, r.steps) + 3 * 1000
    (cut,) = hy.plan_spice([TH22], [TT], tmp_path / "cut", schematic(tmp_path / "c", keeper_cut=True))
    r = run_plan(cut)
    assert r.mismatched_steps > 0 and r.failed_pairs > 0 and r.problem


def test_a_run_starts_in_the_state_the_model_gives(tmp_path, monkeypatch):
    """A run whose first vector holds starts from .ic: in the other state, the gate keeps it, and every step
    of the run differs until a vector sets or resets it."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    vecs = [v(b) for b in ("11", "10", "10", "10", "00", "00")]
    netlist = schematic(tmp_path) / "TH22_1.spice"
    ports = hy.dk.subckt_ports(netlist.read_text(), "TH22_1", "t")
    for q0, want in ((1, []), (0, [0, 1, 2])):
        deck = hy.spice_deck(TH22, TT, vecs[1:], 1, netlist, ports, hy.rn.pdk_root())
        deck = deck.replace(f".ic v(y)={TT.vdd:g} v(x1.yb)=0", f".ic v(y)={q0 * TT.vdd:g} v(x1.yb)={(1 - q0) * TT.vdd:g}")
        seg = hy.Segment(TH22, TT, vecs, 1, 6, 1, hy.rn.Run(tmp_path / f"q{q0}", deck))
        hy.rn.prepare(seg.run)
        bad, _, _, _ = hy.run_segment(seg)
        assert bad == [1 + k for k in want]


def test_segments_tile_the_stream_with_every_window_in_one_run():
    for n in (5, 4096, 4097, 127011):
        segs = hy.segments(n)
        assert segs[0][2] == 0 and segs[-1][3] == n
        assert all(a[3] == b[2] for a, b in zip(segs, segs[1:]))
        for first, stop, own, own_stop in segs:
            assert first == max(0, own - 1) and stop == min(n, own_stop + hy.WINDOW - 1)
            assert own_stop - own <= hy.SEGMENT_STEPS


def test_missing_netlist_and_missing_ngspice_fail(tmp_path):
    with pytest.raises(hy.HysteresisError, match="missing"):
        hy.plan_spice([TH22], [TT], tmp_path, tmp_path / "none")
    with pytest.raises(ToolError):
        hy.run_all([TH22], [TT], tmp_path, 1, path=str(tmp_path))


# ---------------------------------------------------------------------------------------------------------
# The Verilog side

def test_verilog_plan_counts_every_sequence():
    vecs, expected, runs = hy.verilog_plan(TH22)
    assert len(runs) == 2 * 4 ** 4 and len(vecs) == 5 * len(runs)
    assert expected[0] == 0 and expected[5 * 256] == 1         # the forcing vectors of each start state


def test_read_levels_refuses_short_garbled_and_unfinished_output():
    assert hy.read_levels("0\n1\nx\nend\n", 3, "t") == ["0", "1", "x"]
    with pytest.raises(hy.HysteresisError, match="end"):
        hy.read_levels("0\n1\nx\n", 3, "t")
    with pytest.raises(hy.HysteresisError, match="2 steps"):
        hy.read_levels("0\n1\nend\n", 3, "t")
    with pytest.raises(hy.HysteresisError, match="line 2"):
        hy.read_levels("0\n2\nx\nend\n", 3, "t")


def test_judge_verilog_counts_a_flip_in_each_direction_at_its_length():
    vecs, expected, runs = hy.verilog_plan(TH22)
    got = [str(q) for q in expected]
    assert hy.judge_verilog(TH22, vecs, expected, runs, got).failed == {}
    # run 300 (start 1): its third step flipped; run 10 (start 0): its first step flipped the other way
    for r, j in ((300, 3), (10, 1)):
        bad = list(got)
        bad[r * 5 + j] = "1" if bad[r * 5 + j] == "0" else "0"
        res = hy.judge_verilog(TH22, vecs, expected, runs, bad)
        assert res.failed == {k: 1 for k in range(j, 5)} and res.problem
    bad = list(got)
    bad[7] = "x"
    assert hy.judge_verilog(TH22, vecs, expected, runs, bad).failed


def test_th22_verilog_model_passes_in_icarus(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH: this test needs it"
    r = hy.run_verilog(TH22, tmp_path, ROOT / "cells" / "TH22_1" / "TH22_1.v")
    assert r.checked == {1: 8, 2: 32, 3: 128, 4: 512} and r.failed == {}


def test_missing_model_and_missing_iverilog_fail(tmp_path):
    with pytest.raises(hy.HysteresisError, match="missing"):
        hy.run_verilog(TH22, tmp_path, tmp_path / "none.v")
    with pytest.raises(ToolError):
        hy.run_verilog(TH22, tmp_path, ROOT / "cells" / "TH22_1" / "TH22_1.v", path=str(tmp_path))


# ---------------------------------------------------------------------------------------------------------
# The pool's order and the pending check

def test_longest_task_first_in_both_orders():
    a = ("spice", hy.Segment(TH34W2, TT, [0] * 100, 0, 100, 0, None))
    b = ("spice", hy.Segment(TH22, TT, [0] * 100, 0, 10, 0, None))
    for tasks in ([a, b], [b, a]):
        assert sorted(tasks, key=lambda t: -hy._cost(t))[0] is a


def test_pending_check_both_ways():
    rows = hy.pending_rows("# comment\n\nrelease1:hysteresis:TH22_1:tt   2 steps differ\nother:row  x\n")
    assert rows == {"release1:hysteresis:TH22_1:tt": "2 steps differ", "other:row": "x"}
    k, k2 = "release1:hysteresis:TH22_1:tt", "release1:hysteresis:TH22_1:ss"
    assert hy.check_pending({k: "2 steps differ", k2: None}, rows) == []
    assert len(hy.check_pending({k: None}, rows)) == 1             # the row is stale
    assert len(hy.check_pending({k2: "1 step differs"}, rows)) == 1   # a miss without its row
