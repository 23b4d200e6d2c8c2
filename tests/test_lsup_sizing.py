"""The LSUP_DR_1 sizing runner (benches/sizing/lsup_sweep.py): a failed, missing or garbled measurement
fails; the flip margin is the lowest level of a complete downward scan; the pick takes the least hv width
among the points that flip with margin, whichever order they come in."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lsup_sizing"
spec = importlib.util.spec_from_file_location("lsup_sweep", ROOT / "benches" / "sizing" / "lsup_sweep.py")
ls = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ls)

SS = next(c for c in ls.CORNERS if c[0] == "ss_m40")
TT = next(c for c in ls.CORNERS if c[0] == "tt27")


def case(name):
    return (CASES / name).read_text()


def test_good_log():
    f = ls.parse(case("good_ss_m40.out"), SS)
    assert f["drise"] == pytest.approx(645.809e-12)
    assert f["dfall"] == pytest.approx(716.811e-12)
    assert f["vmin"] == pytest.approx(0.94)
    assert f["margin"] == pytest.approx(0.14)
    assert f["il_a0"] == pytest.approx(2.62907e-12)


@pytest.mark.parametrize("name", ["failed_meas.out", "garbled.out", "missing.out", "flip_cut.out"])
def test_bad_logs_fail(name):
    with pytest.raises(ls.SweepError):
        ls.parse(case(name), SS)


def test_empty_output_fails():
    with pytest.raises(ls.SweepError):
        ls.parse("", TT)


def test_nominal_flip_missing_fails():
    text = "\n".join(l for l in case("good_ss_m40.out").splitlines() if not l.startswith("RESULT flip_"))
    with pytest.raises(ls.SweepError):
        ls.parse(text, SS)


def test_no_flip_at_nominal_is_none_not_zero():
    text = case("good_ss_m40.out").replace("RESULT flip_1.08 5.21563E-12 3.6 6.4267E-10",
                                           "RESULT flip_1.08 5.21563E-12 0.2 6.4267E-10")
    f = ls.parse(text, SS)
    assert f["vmin"] is None and f["margin"] is None


def test_flip_scan_out_of_order_fails():
    flips = [(1.08, [0, 3.6, 0]), (1.06, [0, 3.6, 0]), (1.05, [0, 0, 0])]
    with pytest.raises(ls.SweepError):
        ls.lowest_flip(flips, 1.08, 3.6)


def test_flip_scan_to_floor():
    levels = [1.08] + [float(x) for x in ls.flip_levels(1.08)]
    flips = [(v, [0, 3.6, 0]) for v in levels]
    assert ls.lowest_flip(flips, 1.08, 3.6) == pytest.approx(ls.FLIP_FLOOR)


def row(name, hv, margin_ss, margin_sf, tt):
    fig = dict(drise=tt, dfall=tt / 2)
    return {"name": name, "hv_width": hv, "tt27": fig,
            "ss_m40": dict(margin=margin_ss), "sf_m40": dict(margin=margin_sf)}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_hv_width_among_tt_goal_both_orders(order):
    rows = [row("wide", 12.0, 0.2, 0.2, 0.2e-9), row("narrow", 9.0, 0.2, 0.2, 0.24e-9),
            row("slow", 7.0, 0.2, 0.2, 0.3e-9)][::order]
    assert ls.pick(rows)["name"] == "narrow"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_least_tt_delay_within_budget_both_orders(order):
    rows = [row("slower", 9.0, 0.2, 0.2, 0.5e-9), row("faster", 10.0, 0.2, 0.2, 0.45e-9),
            row("over", 14.0, 0.2, 0.2, 0.40e-9), row("low", 6.0, 0.14, 0.3, 0.3e-9),
            row("noflip", 5.0, None, 0.3, 0.3e-9)][::order]
    assert ls.pick(rows)["name"] == "faster"


@pytest.mark.parametrize("order", [1, -1])
def test_pick_equal_delay_takes_least_width_both_orders(order):
    rows = [row("a", 10.0, 0.2, 0.2, 0.45e-9), row("b", 9.0, 0.2, 0.2, 0.4502e-9)][::order]
    assert ls.pick(rows)["name"] == "b"


def test_pick_over_budget_only():
    rows = [row("x", 14.0, 0.2, 0.2, 0.4e-9), row("y", 12.0, 0.2, 0.2, 0.5e-9)]
    assert ls.pick(rows)["name"] == "x"


def test_cdl_has_the_chosen_sizes():
    chosen = next(p for p in ls.grid() if p["name"] == ls.CHOSEN)
    want = ls.cdl_sizes(chosen)
    got = {}
    for line in (ROOT / "cells" / "LSUP_DR_1" / "LSUP_DR_1.cdl").read_text().splitlines():
        if line[:1] == "M":
            f = line.split()
            kv = dict(x.split("=") for x in f[6:10])
            got[f[0]] = (float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u")), int(kv["ng"]))
    assert sorted(got) == sorted("%s_%s" % (d, r) for d in want for r in "TF")
    for name, size in got.items():
        w, l, ng = want[name.rsplit("_", 1)[0]]
        assert size == (pytest.approx(w), pytest.approx(l), ng), name


def test_pick_none_when_nothing_flips_with_margin():
    assert ls.pick([row("a", 6.0, 0.14, 0.3, 0.2e-9)]) is None
