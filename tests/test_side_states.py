"""Side-state check"""

import dataclasses
from pathlib import Path

import pytest

from clockless_bridge import side_states as ss
from clockless_bridge.characterise.liberty import write_library
from clockless_bridge.characterise.model import CORNERS, Arc, Cell, InputPin, Leakage, Library, Table

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TH34 = ss.MODELS["TH34W2_1"]
TH23 = ss.MODELS["TH23_1"]
ISO = ss.MODELS["ISO_NULL_1"]


def words(cell, out, sides):
    return sorted(s.words(cell, out) for s in sides)


# ---- side states and their set-up

def test_every_legal_side_state_of_the_cases():
    print("side states of the three cells' cases")
    assert words(TH34, "Y", ss.side_states(TH34, "Y", "D", "rise")) == [
        "A=0 B=1 C=1 D=0 Y=0", "A=1 B=0 C=0 D=0 Y=0"]
    assert words(TH23, "Y", ss.side_states(TH23, "Y", "A", "rise")) == ["A=0 B=0 C=1 Y=0", "A=0 B=1 C=0 Y=0"]
    # 11 is illegal on a pair, so A_F stays 0 on both edges of A_T
    assert words(ISO, "Y_T", ss.side_states(ISO, "Y_T", "A_T", "rise")) == ["A_T=0 A_F=0 ISO=0 Y_T=0"]
    assert words(ISO, "Y_T", ss.side_states(ISO, "Y_T", "A_T", "fall")) == ["A_T=1 A_F=0 ISO=0 Y_T=1"]
    # the falling edge of a threshold gate leaves Hold1 only from its last input
    assert words(TH34, "Y", ss.side_states(TH34, "Y", "D", "fall")) == ["A=0 B=0 C=0 D=1 Y=1"]


def test_an_edge_that_switches_nothing_or_a_pin_that_is_not_there_fails():
    with pytest.raises(ss.CheckError, match="never switches"):
        ss.side_states(ISO, "Y_T", "A_F", "rise")
    with pytest.raises(ss.CheckError, match="no input edge"):
        ss.side_states(TH23, "Y", "E", "rise")
    with pytest.raises(ss.CheckError, match="no output"):
        ss.side_states(TH23, "Z", "A", "rise")


def test_setup_raises_the_inputs_in_pin_order_and_refuses_a_state_it_cannot_reach():
    assert ss.setup_edges(TH34, "Y", ss.Side((0, 1, 1, 0), 0)) == [1, 2]
    assert ss.setup_edges(ISO, "Y_T", ss.Side((1, 0, 0), 1)) == [0]
    # Hold1 with one input left high is reached only through Set and a falling input
    with pytest.raises(ss.CheckError, match="ends with Y=0"):
        ss.setup_edges(TH34, "Y", ss.Side((0, 0, 0, 1), 1))


# ---- the deck

def test_deck_holds_one_copy_a_side_state_with_the_edge_ten_ns_after_the_set_up():
    sides = ss.side_states(TH34, "Y", "D", "rise")
    e = ss.Entry("Y", "D", "rise", 6, 0, 2.5074, 0.001)
    text = ss.write_deck("TH34W2_1", TH34, ("A", "B", "C", "D", "Y", "VDD", "VSS"), e, sides,
                         Path("h.spice"), Path("n.spice"))
    print(text)
    assert text.count(" TH34W2_1\n") == 2
    # two inputs raised at 1 and 2 ns, the last set-up edge 10 ns before the arc at 13 ns; ramp 2.5074 / 0.6
    assert "vin_d_0 d_0 0 pwl(0n {0*vdd} 13n {0*vdd} 17.179n {1*vdd})" in text
    assert "vin_b_0 b_0 0 pwl(0n {0*vdd} 1n {0*vdd} 1.031n {1*vdd})" in text
    assert "cl_1 y_1 0 1f" in text
    assert "tran 0.0005n 22.179n 0 0.0005n" in text


def test_deck_refuses_ports_that_are_not_the_cells():
    e = ss.Entry("Y", "A", "rise", 0, 0, 0.0186, 0.001)
    with pytest.raises(ss.CheckError, match="ports"):
        ss.write_deck("TH23_1", TH23, ("A", "B", "Y", "VDD", "VSS"), e, ss.side_states(TH23, "Y", "A", "rise"),
                      Path("h"), Path("n"))


# ---- ngspice's output

GOOD = """
dly_0               =  6.674610e-11 targ=  1.108225e-08 trig=  1.101550e-08
slw_0               =  1.879006e-11 targ=  1.109184e-08 trig=  1.107305e-08
ybefore_0           =  1.2e-05
"""


def test_measures_read_back():
    assert ss.read_measures(GOOD, 1) == {"dly_0": 6.674610e-11, "slw_0": 1.879006e-11, "ybefore_0": 1.2e-05}


@pytest.mark.parametrize("text,why", [
    (GOOD.replace("slw_0", "slx_0"), "no measurement slw_0"),
    (GOOD + "dly_0 = 1e-11\n", "twice"),
    (GOOD.replace("=  6.674610e-11", "=  6.67.4e-11"), "garbled"),
    (GOOD.replace("=  1.879006e-11 targ=  1.109184e-08 trig=  1.107305e-08", "= failed"), "failed"),
    (GOOD + "Error: no such vector y_3\n", "Error"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small\n", "Timestep too small"),
    ("", "no measurement"),
])
def test_a_missing_garbled_or_failed_output_fails(text, why):
    with pytest.raises(ss.CheckError, match=why):
        ss.read_measures(text, 1)


# ---- the figure

def test_slowest_in_both_orders_and_the_first_on_a_tie():
    assert ss.slowest([0.5, 0.7]) == 1
    assert ss.slowest([0.7, 0.5]) == 0
    assert ss.slowest([0.7, 0.7]) == 0
    with pytest.raises(ss.CheckError):
        ss.slowest([])


def test_error_ratio_just_inside_and_just_past_each_bound():
    print("5 % of 100 ps is 5 ps, over 2 ps; 2 ps is over 5 % of 20 ps")
    assert ss.error_ratio(0.105, 0.100) == pytest.approx(1.0)
    assert ss.error_ratio(0.10501, 0.100) > 1
    assert ss.error_ratio(0.09499, 0.100) > 1
    assert ss.error_ratio(0.022, 0.020) == pytest.approx(1.0)
    assert ss.error_ratio(0.02201, 0.020) > 1
    assert ss.error_ratio(0.01799, 0.020) > 1
    # by hand: the TH34W2_1 D rise at ss, 685.9 ps against 766.4 ps, is 80.5 / 38.32 = 2.10
    assert ss.error_ratio(0.6859, 0.7664) == pytest.approx(80.5 / 38.32, rel=1e-4)
    with pytest.raises(ss.CheckError):
        ss.error_ratio(0.1, 0.0)


def flat(v):
    return Table(SLEWS, LOADS, tuple(tuple(v for _ in LOADS) for _ in SLEWS))


def th34_arc(rise_d, rise_s):
    return Arc("D", "positive_unate", flat(rise_d), flat(rise_s), flat(0.1), flat(0.03), flat(0.001), flat(0.001))


def vals(d0, s0, d1, s1):
    return {"dly_0": d0 * 1e-9, "slw_0": s0 * 1e-9, "dly_1": d1 * 1e-9, "slw_1": s1 * 1e-9}


@pytest.mark.parametrize("order", [0, 1])
def test_judge_takes_the_slew_of_the_slowest_side_state(order):
    sides = ss.side_states(TH34, "Y", "D", "rise")
    e = ss.Entry("Y", "D", "rise", 6, 0, 2.5074, 0.001)
    fast, slow = (0.686, 0.144), (0.766, 0.116)
    pair = (slow, fast) if order == 0 else (fast, slow)
    v = vals(*pair[0], *pair[1])
    print(f"the slowest side state is copy {order}")
    good = ss.judge("TH34W2_1", TH34, e, sides, v, th34_arc(0.766, 0.116))
    assert [ln for ln in good if ln.startswith("error_ratio")] == ["error_ratio = 0.000000"] * 2
    # the Liberty of the faster side state: its delay and slew both outside
    bad = ss.judge("TH34W2_1", TH34, e, sides, v, th34_arc(0.686, 0.144))
    ratios = [float(ln.split("=")[1]) for ln in bad if ln.startswith("error_ratio")]
    assert ratios[0] == pytest.approx(0.080 / (0.05 * 0.766)) and ratios[1] == pytest.approx(0.028 / (0.05 * 0.116))


def test_judge_refuses_an_entry_outside_the_table():
    sides = ss.side_states(TH34, "Y", "D", "rise")
    e = ss.Entry("Y", "D", "rise", 7, 0, 3.0, 0.001)
    with pytest.raises(ss.CheckError, match="outside"):
        ss.judge("TH34W2_1", TH34, e, sides, vals(0.7, 0.1, 0.6, 0.1), th34_arc(0.7, 0.1))


# ---- the Liberty and the environment

def library_file(tmp_path, corner="tt"):
    arc = th34_arc(0.7, 0.1)
    pins = tuple(InputPin(p, 0.002, 0.002, 0.002) for p in "ABCD")
    cell = Cell("TH34W2_1", 27.216, pins, "Y", tuple(dataclasses.replace(arc, related_pin=p) for p in "ABCD"),
                (Leakage("!A&!B&!C&!D", 100.0),), function="((A&B)|(A&C)|(A&D)|(B&C&D))")
    path = tmp_path / f"clockless_bridge_{corner}_x.lib"
    path.write_text(write_library(Library(CORNERS[corner], (cell,))))
    return path


def test_arc_tables_reads_the_arc_and_refuses_another_corner_or_cell(tmp_path):
    path = library_file(tmp_path)
    assert ss.arc_tables(path, "TH34W2_1", "Y", "D", 1.2).cell_rise.at(6, 0) == 0.7
    with pytest.raises(ss.CheckError, match="VDD 1.2 V, the corner's 1.08 V"):
        ss.arc_tables(path, "TH34W2_1", "Y", "D", 1.08)
    with pytest.raises(ss.CheckError, match="no cell TH23_1"):
        ss.arc_tables(path, "TH23_1", "Y", "A", 1.2)
    with pytest.raises(ss.CheckError, match="no timing from E"):
        ss.arc_tables(path, "TH34W2_1", "Y", "E", 1.2)
    with pytest.raises(ss.CheckError, match="no output Z"):
        ss.arc_tables(path, "TH34W2_1", "Z", "D", 1.2)


def test_a_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(ss.CheckError, match="0 Liberty files"):
        ss.liberty_of(str(tmp_path / "clockless_bridge_{corner}_*.lib"), "tt")
    path = library_file(tmp_path)
    assert ss.liberty_of(str(tmp_path / "clockless_bridge_{corner}_*.lib"), "tt") == path
    path.write_text(path.read_text().replace("cell_rise", "cell_rize", 1))
    with pytest.raises(ss.CheckError):
        ss.arc_tables(path, "TH34W2_1", "Y", "D", 1.2)


def test_main_without_signoffs_environment_fails_and_prints_no_figure(monkeypatch, capsys):
    for k in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert ss.main(["--cell", "TH34W2_1"]) == 1
    out = capsys.readouterr()
    assert "error_ratio" not in out.out and "SIGNOFF_CORNER" in out.err
    assert ss.main(["--cell", "TH22_1"]) == 1
    assert "no cases for TH22_1" in capsys.readouterr().err
