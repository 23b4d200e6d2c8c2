"""The characteriser's parts for TH22R_1 (a reset input) and ISO_NULL_1 (two outputs, a legal set of input
vectors): the specs' truth tables, the arcs each output gets, the deck's ports, the Liberty round trip of a
two-output cell, its Verilog model on Icarus, and the comparison's kit cells standing two for one. No
ngspice here; each case is small and built in the test."""

from __future__ import annotations

import dataclasses
import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

from clockless_bridge.characterise import compare
from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise import flow
from clockless_bridge.characterise.liberty import LibertyError, read_library, write_library
from clockless_bridge.characterise.logic import (CellSpec, candidates, sequence_to, spec, stable_states,
                                                 threshold_gate, timing_sense)
from clockless_bridge.characterise.model import (CORNERS, Arc, Cell, InputPin, Leakage, Library, ModelError,
                                                 Output, Table, uniform_sides)
from clockless_bridge.characterise.verilog import write_verilog

TH22R = spec("TH22R_1")
ISO = spec("ISO_NULL_1")
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)


# ---------------------------------------------------------------------------------------------------------
# TH22R_1: TH22 with RESET_B

def test_th22r_rows_reset_forces_zero_else_th22():
    rows = dict(TH22R.statetable.rows)
    assert TH22R.inputs == ("A", "B", "RESET_B")
    for a, b in itertools.product((0, 1), repeat=2):
        assert rows["".join("LH"[v] for v in (a, b, 0))] == "L"
    assert [rows[k] for k in ("LLH", "LHH", "HLH", "HHH")] == ["L", "N", "N", "H"]


def test_th22r_reset_arcs():
    c = candidates(TH22R, "RESET_B")
    # Released with A = B = 1 the gate sets; asserted from any state with Y = 1 it clears.
    assert [x.side(TH22R) for x in c["rise"]] == ["A=1 B=1 RESET_B=0 Y=0"]
    assert sorted(x.side(TH22R) for x in c["fall"]) == ["A=0 B=1 RESET_B=1 Y=1", "A=1 B=0 RESET_B=1 Y=1",
                                                         "A=1 B=1 RESET_B=1 Y=1"]
    assert {timing_sense(TH22R, p) for p in TH22R.inputs} == {"positive_unate"}
    assert len(stable_states(TH22R)) == 10            # 6 with RESET_B = 1, 4 in reset


def test_threshold_gate_without_reset_has_no_third_input():
    plain = threshold_gate("T", ("A", "B"), (1, 1), 2, "test")
    assert plain.inputs == ("A", "B") and len(plain.statetable.rows) == 4


def test_dlhrq_statetable_is_a_latch_with_clear():
    q = spec("sg13g2_dlhrq_1")
    for d, g, r in itertools.product((0, 1), repeat=3):
        for y in (0, 1):
            want = 0 if not r else (d if g else y)
            assert q.next((d, g, r), y) == want
    assert timing_sense(q, "GATE") == "non_unate" and timing_sense(q, "D") == "positive_unate"


# ---------------------------------------------------------------------------------------------------------
# ISO_NULL_1: two outputs, never 11 on the pair

def test_iso_functions_on_every_legal_vector():
    for v in itertools.product((0, 1), repeat=3):
        at, af, iso = v
        if at and af:
            assert not ISO.is_legal(v)
            continue
        assert ISO.next(v, 0) == (at and not iso)
        assert ISO.view("Y_F").next(v, 0) == (af and not iso)
    assert ISO.outputs == ("Y_T", "Y_F")
    assert len(stable_states(ISO)) == 6                 # 8 vectors less the two with A_T = A_F = 1


def test_iso_arcs_per_output_and_no_11_side_state():
    assert flow.arc_list(ISO) == [("Y_T", "A_T"), ("Y_T", "ISO"), ("Y_F", "A_F"), ("Y_F", "ISO")]
    yt = ISO.view("Y_T")
    # ISO rising clamps Y_T only from A_T = 1: the other rail is 0 (A_F = 1 would be 11).
    assert [x.side(yt) for x in candidates(yt, "ISO")["fall"]] == ["A_T=1 A_F=0 ISO=0 Y_T=1"]
    assert candidates(yt, "A_F") == {"rise": [], "fall": []}
    assert timing_sense(yt, "ISO") == "negative_unate" and timing_sense(yt, "A_T") == "positive_unate"


def test_legal_sequences_never_pass_an_illegal_vector():
    c = CellSpec("X", ("A", "B", "C"), "Y", function="(A&C)", legal="!(A&B)")
    for vec, y in stable_states(c):
        assert all(c.is_legal(v) for v in sequence_to(c, vec, y))
    with pytest.raises(ModelError, match="allows no input vector"):
        CellSpec("X", ("A",), "Y", function="A", legal="A&!A")
    with pytest.raises(ModelError):
        CellSpec("X", ("A",), "Y", function="A", legal="A&")            # garbled
    with pytest.raises(ModelError, match="no output"):
        ISO.view("Y")


def test_views_keep_every_output_for_the_decks():
    yf = ISO.view("Y_F")
    assert yf.output == "Y_F" and yf.outputs == ("Y_F", "Y_T") and yf.function == "(A_F&!ISO)"
    assert ISO.view("Y_T") is ISO


def test_leakage_key_of_a_combinational_cell_is_its_vector():
    # The pins deck keys a state by the first output; a view of the second finds the same copy.
    assert flow.state_key(ISO, (1, 0, 0), 1) == flow.state_key(ISO.view("Y_F"), (1, 0, 0), 0) == "s100"
    assert flow.state_key(TH22R, (1, 0, 1), 1) == "s1011"


def test_deck_names_name_the_output_only_where_there_are_two():
    tt = CORNERS["tt"]
    assert flow.deck_name(ISO, tt, "grid", "Y_F", "ISO", "rise") == "ISO_NULL_1_tt_grid_Y_F_ISO_rise"
    assert flow.deck_name(TH22R, tt, "grid", "Y", "RESET_B", "fall") == "TH22R_1_tt_grid_RESET_B_fall"


def test_deck_measures_one_output_and_leaves_the_other_open(tmp_path):
    yf = ISO.view("Y_F")
    cand = candidates(yf, "A_F")["rise"][0]
    d = dk.plan(yf, CORNERS["tt"], "grid", "g", [dk.Copy("0_0", cand, 0, 0)])
    net = tmp_path / "n.spice"
    net.write_text(".subckt ISO_NULL_1 A_T A_F ISO Y_T Y_F VDD VSS\n.ends\n")
    text = dk.write(d, net, ("A_T", "A_F", "ISO", "Y_T", "Y_F", "VDD", "VSS"), "/pdk")
    assert "x_0_0 a_t_0_0 a_f_0_0 iso_0_0 open_y_t_0_0 y_0_0 vdd_0_0 0 ISO_NULL_1" in text
    assert "cl_0_0 y_0_0 0" in text and "open_y_t_0_0 0" not in text
    with pytest.raises(ModelError, match="ports"):
        dk.write(d, net, ("A_T", "A_F", "ISO", "Y_T", "VDD", "VSS"), "/pdk")      # Y_F missing


# ---------------------------------------------------------------------------------------------------------
# A two-output cell in Liberty and Verilog

def table(base):
    return Table(SLEWS, LOADS, tuple(tuple(base + 1 + i + 10 * j for j in range(7)) for i in range(7)))


def arc(pin, k, sense):
    return Arc(pin, sense, table(100 * k), table(100 * k + 10), table(100 * k + 20), table(100 * k + 30),
               table(100 * k + 40), table(100 * k + 50), side_rise=uniform_sides(f"{pin} side", 7, 7))


def iso_cell():
    pins = tuple(InputPin(p, 0.002, 0.002, 0.002) for p in ISO.inputs)
    leaks = tuple(Leakage(flow.when_of(ISO, v, y), 100.0 + n) for n, (v, y) in enumerate(stable_states(ISO)))
    return Cell("ISO_NULL_1", 17.2368, pins, "Y_T", (arc("A_T", 1, "positive_unate"), arc("ISO", 2, "negative_unate")),
                leaks, function="(A_T&!ISO)",
                others=(Output("Y_F", (arc("A_F", 3, "positive_unate"), arc("ISO", 4, "negative_unate")),
                               "(A_F&!ISO)"),))


def test_two_output_round_trip():
    lib = Library(CORNERS["tt"], (iso_cell(),))
    text = write_library(lib)
    back = read_library(text, "iso.lib")
    assert back == lib
    assert text.count('direction : "output";') == 2 and 'function : "(A_F&!ISO)";' in text
    yf = back.cells[0].others[0]
    assert yf.arcs[1].related_pin == "ISO" and yf.arcs[1].cell_rise.at(0, 0) == 401.0


def test_two_output_model_refusals():
    c = iso_cell()
    with pytest.raises(ModelError, match="repeat"):
        dataclasses.replace(c, others=(Output("Y_T", c.others[0].arcs, "(A_F&!ISO)"),))
    with pytest.raises(ModelError, match="no function"):
        dataclasses.replace(c, others=(Output("Y_F", c.others[0].arcs, ""),))
    with pytest.raises(ModelError, match="no arc"):
        dataclasses.replace(c, others=(Output("Y_F", (c.others[0].arcs[1],), "(A_F&!ISO)"),))   # A_F has none
    with pytest.raises(ModelError, match="one output"):
        Cell("T", 1.0, c.inputs, "Y", c.arcs, c.leakage, statetable=spec("TH22_1").statetable,
             others=c.others)


def test_two_output_liberty_garbled():
    text = write_library(Library(CORNERS["tt"], (iso_cell(),)))
    # The second output's function gone: the reader fails naming it.
    with pytest.raises(LibertyError, match="has no function"):
        read_library(text.replace('      function : "(A_F&!ISO)";\n', ""), "iso.lib")
    # A second output's min_capacitance is its own tables', compared as written.
    k = text.rindex("min_capacitance : 0.001;")
    with pytest.raises(LibertyError, match="min_capacitance"):
        read_library(text[:k] + "min_capacitance : 0.002;" + text[k + len("min_capacitance : 0.001;"):], "iso.lib")


def test_two_output_verilog_on_icarus(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp (Icarus Verilog) are not on PATH"
    text = write_verilog(iso_cell())
    assert "module ISO_NULL_1 (Y_T, Y_F, A_T, A_F, ISO);" in text
    assert "(posedge ISO => (Y_F -: ISO)) = (412.000, 432.000);" in text    # tables at entry (1, 1): base + 12
    (tmp_path / "m.v").write_text(text)
    vecs = [v for v in itertools.product((0, 1), repeat=3) if ISO.is_legal(v)]
    steps = "\n".join(f"\t\t{{at, af, iso}} = 3'b{''.join(map(str, v))}; #1000 $display(\"%b%b\", yt, yf);"
                      for v in vecs)
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns/1ps\nmodule tb;\n\treg at, af, iso;\n\twire yt, yf;\n"
        "\tISO_NULL_1 dut (.Y_T(yt), .Y_F(yf), .A_T(at), .A_F(af), .ISO(iso));\n"
        f"\tinitial begin\n{steps}\n\tend\nendmodule\n")
    subprocess.run([iverilog, "-o", "sim", "m.v", "tb.v"], cwd=tmp_path, check=True)
    got = subprocess.run([vvp, "-n", "sim"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout.split()
    assert got == [f"{int(at and not iso)}{int(af and not iso)}" for at, af, iso in vecs]


# ---------------------------------------------------------------------------------------------------------
# The comparison: two kit cells for one

def kit_and2(area=9.072, leak=100.0):
    a = spec("sg13g2_and2_1")
    return Cell(a.name, area, tuple(InputPin(p, 0.002, 0.002, 0.002) for p in a.inputs), "X",
                (arc("A", 1, "positive_unate"), arc("B", 2, "positive_unate")), (Leakage("A&B", leak),),
                function=a.function)


def test_per_doubles_the_kit_area_and_leakage_only():
    ours = iso_cell()
    lines = compare.pin_rows(ours, kit_and2(), per=2)
    assert lines[0] == "| figure | ISO_NULL_1 | two sg13g2_and2_1 | ratio |"
    assert lines[-1] == "| area | 17.237 um2 | 18.144 um2 | 0.95 |"
    assert lines[-2].startswith("| leakage, mean of states | 102.5 pW | 200.0 pW | 0.51 |")
    assert lines[2] == "| input capacitance, greatest pin | 2.00 fF | 2.00 fF | 1.00 |"
    with pytest.raises(compare.CompareError):
        compare.pin_rows(ours, kit_and2(), per=0)


def test_worst_takes_both_outputs():
    # Y_F's ISO arc (k = 4) is the slowest cell_rise: 401 ps at (0, 0) against Y_T's 101 and 201.
    assert compare.worst(iso_cell(), "cell_rise", 0, 0) == 401.0


@pytest.mark.parametrize("per, why", [([["ISO_NULL_1", "0"]], "at least 1"), ([["ISO_NULL_1", "x"]], "at least 1"),
                                      ([["TH23_1", "2"]], "in no --pair"),
                                      ([["ISO_NULL_1", "2"], ["ISO_NULL_1", "2"]], "twice")])
def test_per_refusals(per, why):
    with pytest.raises(compare.CompareError, match=why):
        compare.check_per(per, ["ISO_NULL_1"])
    assert compare.check_per([["ISO_NULL_1", "2"]], ["ISO_NULL_1"]) == {"ISO_NULL_1": 2}


def test_latch_leakage_copies_set_inner_nodes_only_where_the_state_holds(tmp_path):
    # sg13g2_dlhrq_1 holding Q = 1 (GATE = 0): Q does not feed back, so qint and qint_b are set with it; in
    # reset (RESET_B = 0 forces Q = 0) qint follows D, and no .ic may pin it.
    from clockless_bridge.characterise.logic import Candidate
    q = spec("sg13g2_dlhrq_1")
    copies = [dk.Copy("s0101", Candidate("", "none", (0, 0, 1), 1), 0, 0),
              dk.Copy("s1100", Candidate("", "none", (1, 1, 0), 0), 0, 0)]
    d = dk.plan(q, CORNERS["tt"], "pins", "p", copies)
    hold, reset = (dk.meas_lines(d, cp) for cp in copies)
    assert ".ic v(x_s0101.qint)=1.2" in hold and ".ic v(x_s0101.qint_b)=0" in hold
    assert not any("x_s1100." in line for line in reset) and ".ic v(y_s1100)=0" in reset
