"""The characteriser's parts for LSUP_DR_1, whose outputs swing to VDDH while its inputs stay at VDD: the
spec, the deck's second supply and output thresholds, energy and leakage summed over both supplies, the
settled-window check on each supply, and the Liberty's pg_pins, related power pins and voltage_map. No
ngspice here; each case is small and built in the test."""

from __future__ import annotations

import dataclasses

import pytest

from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise import flow
from clockless_bridge.characterise.liberty import LibertyError, read_library, write_library
from clockless_bridge.characterise.logic import CellSpec, candidates, spec, stable_states, timing_sense
from clockless_bridge.characterise.model import CORNERS, Arc, Cell, InputPin, Leakage, Library, ModelError, Output, Table

LS = spec("LSUP_DR_1")
TT, SS = CORNERS["tt"], CORNERS["ss"]
PORTS = ("A_T", "A_F", "Y_T", "Y_F", "VDD", "VDDH", "VSS")
SLEWS = dk.SLEWS_NS
LOADS = dk.LOADS_PF


def test_spec_each_rail_on_its_own():
    assert LS.inputs == ("A_T", "A_F") and LS.outputs == ("Y_T", "Y_F")
    assert LS.supplies == ("VDD", "VDDH") and spec("TH22_1").supplies == ("VDD",)
    assert flow.arc_list(LS) == [("Y_T", "A_T"), ("Y_F", "A_F")]
    assert timing_sense(LS.view("Y_F"), "A_F") == "positive_unate"
    assert len(stable_states(LS)) == 4                     # every vector, 11 too: no legal set
    assert LS.view("Y_F").output_supply == "VDDH"
    with pytest.raises(ModelError, match="output supply"):
        CellSpec("X", ("A",), "Y", function="A", output_supply="VDDIO")


def rise_deck(corner=TT, lengthened=0):
    cand = candidates(LS, "A_T")["rise"][0]                # A_T rising from A_T=0 A_F=0, Y_T 0 -> 1
    return dk.plan(LS, corner, "grid", "g", [dk.Copy("0_0", cand, 0, 0), dk.Copy("6_6", cand, 6, 6)], lengthened)


def test_deck_feeds_vddh_and_measures_the_output_against_it(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt LSUP_DR_1 " + " ".join(PORTS) + "\n.ends\n")
    text = dk.write(rise_deck(SS), net, PORTS, "/pdk")
    assert "vdd_0_0 vdd_0_0 0 1.08" in text and "vddh_0_0 vddh_0_0 0 3" in text
    assert "x_0_0 a_t_0_0 a_f_0_0 y_0_0 open_y_f_0_0 vdd_0_0 vddh_0_0 0 LSUP_DR_1" in text
    # delay from 50 % of VDD at the input to 50 % of VDDH at the output; slew 20-80 % of VDDH
    assert "trig v(a_t_0_0) val=0.54 rise=1" in text and "targ v(y_0_0) val=1.5 rise=1" in text
    assert "trig v(y_0_0) val=0.6 rise=1" in text and "targ v(y_0_0) val=2.4 rise=1" in text
    assert ".meas tran hq_0_0 integ i(vddh_0_0)" in text and ".meas tran q_0_0 integ i(vdd_0_0)" in text
    with pytest.raises(ModelError, match="ports"):
        dk.write(rise_deck(), net, ("A_T", "A_F", "Y_T", "Y_F", "VDD", "VSS"), "/pdk")     # VDDH missing


def test_leakage_copy_sets_the_output_at_vddh(tmp_path):
    d = dk.plan(LS, TT, "pins", "p", flow.pins_copies(LS))
    net = tmp_path / "n.spice"
    net.write_text(".subckt LSUP_DR_1 " + " ".join(PORTS) + "\n.ends\n")
    text = dk.write(d, net, PORTS, "/pdk")
    assert ".ic v(y_s10)=3.3" in text and ".ic v(y_s01)=0" in text
    assert ".meas tran hlk_s10 find i(vddh_s10)" in text
    assert set(dk.measures(d, d.copies[-1])) == {"lk_s11", "hlk_s11", "yop_s11", "li_a_t_s11", "li_a_f_s11"}


def rails_vals(y0: float, y1: float) -> dict[str, float]:
    return {"ya_0_0": y0, "yb_0_0": y1, "ya_6_6": y0, "yb_6_6": y1}


def test_rails_are_vddh_for_the_outputs():
    d = rise_deck()
    flow.check_rails(d, rails_vals(0.0, 3.3), "g")
    # 1.2 V at the end is a rail of VDD, not of VDDH: the output did not shift
    with pytest.raises(flow.RunError, match="at the end"):
        flow.check_rails(d, rails_vals(0.0, 1.2), "g")
    # just inside and just past 5 % of VDDH (0.165 V)
    flow.check_rails(d, rails_vals(0.0, 3.3 - 0.16), "g")
    with pytest.raises(flow.RunError):
        flow.check_rails(d, rails_vals(0.0, 3.3 - 0.17), "g")


def energy_vals(q, hq, la=-1e-9, lb=-1e-9, hla=-2e-9, hlb=-2e-9):
    v = {}
    for k in ("0_0", "6_6"):
        v.update({f"d_{k}": 1e-10, f"s_{k}": 1e-10, f"q_{k}": q, f"la_{k}": la, f"lb_{k}": lb,
                  f"hq_{k}": hq, f"hla_{k}": hla, f"hlb_{k}": hlb})
    return v


def test_energy_sums_both_supplies_less_leakage_and_the_load_at_vddh():
    d = rise_deck()
    window = (d.tstop_ns - dk.END_NS - d.t0_ns) * 1e-9
    q, hq = -20e-15, -150e-15                            # C drawn from vdd_K and vddh_K
    f = flow.arc_figures(d, energy_vals(q, hq), "g")
    for (i, j), e in f["energy"].items():
        load = LOADS[j] * 1e-12 * 3.3 ** 2                 # the load charges from VDDH, to 3.3 V
        hand = (20e-15 * 1.2 + 150e-15 * 3.3) - (1e-9 * 1.2 + 2e-9 * 3.3) * window - load
        assert e == pytest.approx(hand * 1e12, rel=1e-9)
    # a factor of 2 on VDDH's charge moves the figure by VDDH x 150 fC = 0.495 pJ
    f2 = flow.arc_figures(d, energy_vals(q, 2 * hq), "g")
    assert f2["energy"][(0, 0)] - f["energy"][(0, 0)] == pytest.approx(0.495, rel=1e-6)
    with pytest.raises(KeyError):
        flow.arc_figures(d, {k: v for k, v in energy_vals(q, hq).items() if k != "hq_0_0"}, "g")


def test_leakage_sums_both_supplies():
    d = dk.plan(LS, TT, "pins", "p", flow.pins_copies(LS))
    cp = next(c for c in d.copies if c.key == "s10")
    vals = {"lk_s10": -10e-12, "hlk_s10": -100e-12, "li_a_t_s10": -1e-12, "li_a_f_s10": 0.0}
    assert flow.leakage_pw(LS, cp, vals, TT) == pytest.approx((10e-12 * 1.2 + 100e-12 * 3.3 + 1e-12 * 1.2) * 1e12)
    with pytest.raises(KeyError):
        flow.leakage_pw(LS, cp, {k: v for k, v in vals.items() if k != "hlk_s10"}, TT)


def test_unsettled_on_either_supply():
    d = rise_deck()
    leaks = {"s10": -1e-9}
    ok = {"lb_0_0": -1e-9, "lb_6_6": -1e-9, "hlb_0_0": -1e-9, "hlb_6_6": -1e-9}
    assert not flow.unsettled(d, ok, leaks, "g") and not flow.unsettled(d, ok, leaks, "g", "VDDH")
    # VDDH still charging the load at copy 6_6: just past and just inside the 10 nA bound
    past = {**ok, "hlb_6_6": -1e-9 - 10.5e-9}
    assert flow.unsettled(d, past, leaks, "g", "VDDH").keys() == {"6_6"}
    assert not flow.unsettled(d, past, leaks, "g", "VDD")
    assert not flow.unsettled(d, {**ok, "hlb_6_6": -1e-9 - 9.5e-9}, leaks, "g", "VDDH")
    with pytest.raises(flow.RunError, match="hlb_0_0"):
        flow.unsettled(d, {k: v for k, v in ok.items() if k != "hlb_0_0"}, leaks, "g", "VDDH")
    with pytest.raises(flow.RunError, match="not finite"):
        flow.unsettled(d, {**ok, "hlb_0_0": float("nan")}, leaks, "g", "VDDH")


def test_leak_currents_of_vddh():
    d = dk.plan(LS, TT, "pins", "p", flow.pins_copies(LS))
    vals = {f"{h}lk_s{v}": -(n + 1) * 1e-12 * (10 if h else 1) for n, v in enumerate(("00", "01", "10", "11"))
            for h in ("", "h")}
    assert flow.leak_currents(d, vals, "p", "VDDH")["s11"] == pytest.approx(-40e-12)
    assert flow.leak_currents(d, vals, "p")["s11"] == pytest.approx(-4e-12)
    with pytest.raises(flow.RunError, match="hlk_s00"):
        flow.leak_currents(d, {k: v for k, v in vals.items() if k != "hlk_s00"}, "p", "VDDH")


# ---------------------------------------------------------------------------------------------------------
# Liberty: pg_pins, related power pins, voltage_map

def table(base):
    return Table(SLEWS, LOADS, tuple(tuple(base + 1 + i + 10 * j for j in range(7)) for i in range(7)))


def arc(pin, k):
    return Arc(pin, "positive_unate", table(100 * k), table(100 * k + 10), table(100 * k + 20), table(100 * k + 30),
               table(100 * k + 40), table(100 * k + 50))


def ls_cell(**kw):
    pins = tuple(InputPin(p, 0.003, 0.003, 0.003) for p in LS.inputs)
    leaks = tuple(Leakage(flow.when_of(LS, v, y), 1000.0 + n) for n, (v, y) in enumerate(stable_states(LS)))
    args = dict(output_supply="VDDH")
    args.update(kw)
    return Cell("LSUP_DR_1", 68.9472, pins, "Y_T", (arc("A_T", 1),), leaks, function="A_T",
                others=(Output("Y_F", (arc("A_F", 2),), "A_F"),), **args)


def test_shifter_round_trip():
    lib = Library(SS, (ls_cell(), dataclasses.replace(ls_cell(output_supply="VDD"), name="BUF2")))
    text = write_library(lib)
    assert read_library(text, "ls.lib") == lib
    assert "  voltage_map (VDD, 1.08);\n  voltage_map (VDDH, 3);\n  voltage_map (VSS, 0);" in text
    cell = text[text.index("cell (LSUP_DR_1)"):text.index("cell (BUF2)")]
    assert cell.count("pg_pin (") == 3 and "pg_pin (VDDH) {\n      pg_type : primary_power;" in cell
    assert cell.count("related_power_pin : VDDH;") == 2 and cell.count("related_power_pin : VDD;") == 2
    assert text[text.index("cell (BUF2)"):].count("pg_pin (") == 2


def test_shifter_liberty_garbled():
    text = write_library(Library(TT, (ls_cell(),)))
    block = "    pg_pin (VDDH) {\n      pg_type : primary_power;\n      voltage_name : \"VDDH\";\n    }\n"
    assert block in text
    with pytest.raises(LibertyError, match="pg_pins"):
        read_library(text.replace(block, ""), "ls.lib")                     # VDDH's pg_pin gone
    with pytest.raises(LibertyError, match="given twice"):
        read_library(text.replace(block, block + block), "ls.lib")
    with pytest.raises(LibertyError, match="voltage_map"):
        read_library(text.replace("voltage_map (VDDH, 3.3);", "voltage_map (VDDH, 3);"), "ls.lib")
    with pytest.raises(LibertyError, match="voltage_map"):
        read_library(text.replace("  voltage_map (VSS, 0);\n", ""), "ls.lib")
    # one output related to VDD, the other to VDDH
    k = text.index("related_power_pin : VDDH;")
    with pytest.raises(LibertyError, match="one supply"):
        read_library(text[:k] + "related_power_pin : VDD;" + text[k + len("related_power_pin : VDDH;"):], "ls.lib")
    with pytest.raises(LibertyError, match="related pins"):
        read_library(text.replace("related_power_pin : VDD;", "related_power_pin : VDDH;", 1), "ls.lib")
    with pytest.raises(LibertyError, match="not a number|voltage_map"):
        read_library(text.replace("voltage_map (VDD, 1.2);", "voltage_map (VDD, x);"), "ls.lib")


def test_shifter_verilog_names_both_thresholds():
    from clockless_bridge.characterise.verilog import write_verilog
    text = write_verilog(ls_cell())
    assert "module LSUP_DR_1 (Y_T, Y_F, A_T, A_F);" in text
    assert "50 % to 50 % of VDD at the input to 50 % of VDDH at the output." in text
    assert "assign Y_T = A_T;" in text and "assign Y_F = A_F;" in text
    assert "of VDDH" not in write_verilog(ls_cell(output_supply="VDD"))
