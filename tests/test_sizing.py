"""The TH22 sizing sweep (clockless_bridge.sizing): garbled, failed and missing measurements each fail with
a message naming the run and the measurement; a missing or failing ngspice fails clearly; the pick follows
its criterion; one delay of the bench agrees with its own waveforms; the .meas method agrees with an RC
hand calculation."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clockless_bridge import sizing as sz
from clockless_bridge.sizing import CORNERS, REFERENCE, Figures, Row, Run, SizingError
from clockless_bridge.template import ROOT, Template
from clockless_bridge.tools import ToolError

CASES = ROOT / "tests" / "cases" / "sizing"
TT = CORNERS[0]


def run_of(tmp_path: Path, case: str) -> Run:
    folder = tmp_path / "ref18_tt"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "ngspice.log")
    return Run(REFERENCE, TT, folder)


# -- 1. the output of ngspice ----------------------------------------------------------------------------

def test_real_output_parses(tmp_path):
    figs, npts, meas = sz.read_run(run_of(tmp_path, "ref18_tt.out"))
    assert npts == 2479
    assert meas["d_ra_4"] == pytest.approx(9.160741e-11) and meas["e_20"] == pytest.approx(56.5615)
    f = figs[("tt", 4)]
    assert f.rise == pytest.approx(91.60741) and f.fall == pytest.approx(97.63099)   # slower of A / B last
    assert f.slew_rise == pytest.approx(33.75736) and f.energy == pytest.approx(32.1195)


@pytest.mark.parametrize("case, measurement, words", [
    ("cut_line.out", "d_fa_4", "garbled line"),
    ("missing_one.out", "s_fb_20", "absent from the output"),
    ("failed_trig.out", "d_rb_20", "failed"),
    ("failed_param.out", "e_20", "failed"),
    ("bad_value.out", "q_4", "garbled line"),
])
def test_bad_output_fails_naming_run_and_measurement(tmp_path, case, measurement, words):
    r = run_of(tmp_path, case)
    with pytest.raises(SizingError) as e:
        sz.read_run(r)
    msg = str(e.value)
    assert str(r.folder) in msg and f"measurement {measurement}" in msg and words in msg, msg


def test_absent_output_fails(tmp_path):
    (tmp_path / "ref18_tt").mkdir()
    with pytest.raises(SizingError, match="no ngspice output"):
        sz.read_run(Run(REFERENCE, TT, tmp_path / "ref18_tt"))


def test_too_many_time_points_fail(tmp_path):
    text = (CASES / "ref18_tt.out").read_text().replace("npts = 2.479000e+03", "npts = 3.000000e+03")
    with pytest.raises(SizingError, match="3000 time points, limit 3000"):
        sz.parse_log(text, "here")


# -- 2. ngspice missing or failing -------------------------------------------------------------------------

def test_missing_ngspice_names_it(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(ToolError, match="missing tool: ngspice"):
        sz.run_all([Run(REFERENCE, TT, tmp_path)])


def test_missing_ngspice_fails_the_command_line(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty), PYTHONPATH=str(ROOT / "src"))
    r = subprocess.run([sys.executable, "-m", "clockless_bridge.sizing", "--build", str(tmp_path / "b"),
                        "--report", str(tmp_path / "r.md")], env=env, capture_output=True, text=True)
    assert r.returncode == 1 and "sizing: missing tool: ngspice" in r.stderr, r.stderr
    assert not (tmp_path / "r.md").exists()


def test_nonzero_exit_names_the_run(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho broken\nexit 3\n")
    (fake / "ngspice").chmod(0o755)
    folder = tmp_path / "ref18_tt"
    folder.mkdir()
    with pytest.raises(SizingError, match=f"{folder}: ngspice exited 3"):
        sz.run_all([Run(REFERENCE, TT, folder)], path=str(fake))


# -- 3. the pick -------------------------------------------------------------------------------------------

def row(name, sites=8, energy=20.0, slower=100.0, routes=True, gate=2.0, order=0, at=None, at_slower=None):
    figs = {}
    for k in sz.KEYS:
        s = at_slower if k == at else slower
        figs[k] = Figures(rise=s, fall=s * 0.9, slew_rise=30.0, slew_fall=30.0, energy=energy)
    return Row(name=name, topology="pairs" if routes else "3dev", routes=routes, sites=sites, gate_a=gate / 2,
               gate_b=gate / 2, figures=figs, order=order)


REF = row("ref", sites=10, energy=30.0, slower=100.0)


def test_pick_follows_sites_in_both_orders():
    x, y = row("x", sites=8, energy=25.0, order=1), row("y", sites=9, energy=15.0, order=2)
    assert sz.pick([x, y], REF).name == "x" and sz.pick([y, x], REF).name == "x"
    x, y = row("x", sites=9, energy=15.0, order=1), row("y", sites=8, energy=25.0, order=2)
    assert sz.pick([x, y], REF).name == "y" and sz.pick([y, x], REF).name == "y"


def test_pick_breaks_a_sites_tie_by_energy_in_both_orders():
    x, y = row("x", energy=20.0, gate=3.0, order=1), row("y", energy=21.0, gate=1.0, order=2)
    assert sz.pick([x, y], REF).name == "x" and sz.pick([y, x], REF).name == "x"
    x, y = row("x", energy=21.0, gate=1.0, order=1), row("y", energy=20.0, gate=3.0, order=2)
    assert sz.pick([x, y], REF).name == "y" and sz.pick([y, x], REF).name == "y"


def test_pick_breaks_an_energy_tie_by_gate_width():
    x, y = row("x", energy=20.001, gate=3.0, order=1), row("y", energy=20.0, gate=2.0, order=2)
    assert sz.pick([x, y], REF).name == "y" and sz.pick([y, x], REF).name == "y"


@pytest.mark.parametrize("at", sz.KEYS)
def test_pick_follows_the_worst_slower_edge_at_each_corner_and_load(at):
    # equal sites; one point is 1.101 x the reference at one corner and load, the other 1.099 x there: the
    # faster wins though it draws more energy, in both orders
    fast = row("fast", at=at, at_slower=109.9, energy=25.0, order=1)
    slow = row("slow", at=at, at_slower=110.1, energy=20.0, order=2)
    assert sz.pick([slow, fast], REF).name == "fast" and sz.pick([fast, slow], REF).name == "fast"
    assert sz.within_first_bound(fast, REF) and not sz.within_first_bound(slow, REF)
    assert sz.qualifies(slow, REF)[1].endswith(f"at {at[0]} {at[1]} fF")


def test_pick_puts_sites_before_speed_in_both_orders():
    small, fast = row("small", sites=8, slower=119.0, order=1), row("fast", sites=9, slower=100.0, order=2)
    assert sz.pick([small, fast], REF).name == "small" and sz.pick([fast, small], REF).name == "small"


def test_non_routing_topology_is_excluded_even_when_best():
    best = row("best", sites=7, energy=10.0, slower=90.0, routes=False, order=1)
    other = row("other", sites=8, energy=20.0, order=2)
    assert sz.pick([best, other], REF).name == "other"


def test_no_qualifying_point_raises():
    with pytest.raises(SizingError, match="no point qualifies"):
        sz.pick([row("unroutable", routes=False), row("unroutable too", routes=False, slower=90.0)], REF)


# -- netlists and sites -------------------------------------------------------------------------------------

def test_sites_of_each_topology():
    t = Template()
    got = {n: (sz.sites(topo, t), sz.strip_width_nm(topo, t)) for n, topo in sz.TOPOLOGIES.items()}
    # pairs: the drawn TH22_1 (3.61 um strip + 2 x 0.11); 3dev: one diffusion break adds 0.51 um
    assert got == {"pairs": (8, 3830), "3dev": (9, 4060), "ref18": (10, 4580)}


def test_netlists_hold_the_devices_of_their_plan():
    hold = Template().um("hold.w")
    pts = sz.points()
    assert len(pts) == 19 and pts[0] is REFERENCE
    by = {p.topology: p for p in pts[1:] if p.ws == 0.58 and p.wr == 0.86}
    for topo, n in (("3dev", 12), ("pairs", 14)):
        devs = sz.devices(sz.netlist(by[topo], hold), topo)
        assert len(devs) == n
        assert sum(d.w_um for d in devs if d.g == "A") == pytest.approx(0.58 + 0.86 + 2 * hold)
        assert sum(d.w_um for d in devs if d.g == "B") == pytest.approx(0.58 + 0.86 + 2 * hold)
    ref = sz.devices(sz.convert_cdl(sz.REF_CDL.read_text(), REFERENCE.subckt), "ref")
    assert len(ref) == 18 and sum(d.w_um for d in ref if d.g == "A") == pytest.approx(4.32)


# -- 4. the method against waveforms and a hand calculation ------------------------------------------------

def crossing(t, v, level, edge, after):
    """Time of the first `edge` crossing of `level` after `after`, by linear interpolation."""
    for i in range(len(t) - 1):
        if t[i] < after:
            continue
        a, b = v[i] - level, v[i + 1] - level
        if (edge == "rise" and a < 0 <= b) or (edge == "fall" and a > 0 >= b):
            return t[i] + (t[i + 1] - t[i]) * a / (a - b)
    raise AssertionError(f"no {edge} crossing of {level} after {after}")


def test_reference_delay_agrees_with_its_waveforms(tmp_path):
    net = tmp_path / "ref.sp"
    net.write_text(sz.convert_cdl(sz.REF_CDL.read_text(), REFERENCE.subckt))
    r = sz.write_run(REFERENCE, TT, tmp_path, net, sz.WRDATA)
    sz.run_all([r], slots=1)
    figs, npts, meas = sz.read_run(r)
    w = np.loadtxt(r.folder / "waves.txt", skiprows=1)
    t, a4, y4 = w[:, 0], w[:, 1], w[:, 3]
    assert len(t) == npts
    half = TT.vdd / 2
    rise = crossing(t, y4, half, "rise", 3e-9) - crossing(t, a4, half, "rise", 3e-9)
    fall = crossing(t, y4, half, "fall", 7e-9) - crossing(t, a4, half, "fall", 7e-9)
    assert rise == pytest.approx(meas["d_ra_4"], rel=0.02)
    # A swapped edge would be caught: the measured rise and fall differ by more than the tolerance, so the
    # rise from the waveforms matches only the rise; the fall is checked the same way in any case.
    if abs(meas["d_ra_4"] - meas["d_fa_4"]) > 0.02 * meas["d_ra_4"]:
        assert rise != pytest.approx(meas["d_fa_4"], rel=0.02)
    assert fall == pytest.approx(meas["d_fa_4"], rel=0.02)
    assert 20 < figs[("tt", 4)].rise < 500          # tens of ps, not ns nor fs


def test_meas_method_against_rc_hand_calculation(tmp_path):
    vdd, rc = 1.2, 10e3 * 10e-15
    lines = [sz.meas_delay("d_r", "in", "out", "rise", 0.5, vdd), sz.meas_delay("d_f", "in", "out", "fall", 2.5, vdd),
             sz.meas_slew("s_r", "out", "rise", 0.5, vdd), sz.meas_slew("s_f", "out", "fall", 2.5, vdd)]
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "deck.sp").write_text(sz.fill((CASES / "rc_step.sp").read_text(),
                                            {"MEASURES": "\n".join(lines), "TSTEP": sz.TSTEP}, "rc_step.sp"))
    r = Run(None, None, folder)
    sz.run_all([r], slots=1)
    meas, _ = sz.parse_log(r.log.read_text(), str(folder), {"d_r": "trig", "d_f": "trig", "s_r": "trig", "s_f": "trig"})
    assert meas["d_r"] == pytest.approx(rc * math.log(2), rel=0.03)     # 69.3 ps
    assert meas["d_f"] == pytest.approx(rc * math.log(2), rel=0.03)
    assert meas["s_r"] == pytest.approx(rc * math.log(4), rel=0.03)     # 138.6 ps
    assert meas["s_f"] == pytest.approx(rc * math.log(4), rel=0.03)


def test_energy_against_a_hand_calculation(tmp_path):
    # the two copies differ only in their load: the extra energy a cycle of the 20 fF copy is the extra load
    # charged once from vdut, (20 - 4) fF x VDD^2 = 23.0 fJ at tt, plus a little more crowbar current under
    # the slower edge; within 10 %, which a factor of 2, a lost sign or a cycle counted twice would break
    figs, _, _ = sz.read_run(run_of(tmp_path, "ref18_tt.out"))
    extra = figs[("tt", 20)].energy - figs[("tt", 4)].energy
    assert extra == pytest.approx(16e-15 * TT.vdd ** 2 * 1e15, rel=0.10)
