"""The routing probe's parsers and verdict (benches/route_probe/route_probe.py) on the files of one passing
run of TH22_1 (tests/cases/route_probe) and on one-line changes of them. No openroad run: a stand-in for
it writes the case's summary, DRC report and log where route_probe.tcl and openroad write them."""

from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "route_probe"
_spec = importlib.util.spec_from_file_location("route_probe", ROOT / "benches" / "route_probe" / "route_probe.py")
rp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rp)

SUMMARY, DRT, LOG = ((CASES / f).read_text() for f in ("summary.txt", "drt.rpt", "log.txt"))
DRT_1, LOG_1 = ((CASES / f).read_text() for f in ("drt_1.rpt", "log_1.txt"))
FINAL = "[INFO DRT-0198] Complete detail routing.\n"
PINS = "".join(ln for ln in SUMMARY.splitlines(True) if ln.startswith("pin "))
PINS_R1 = "".join(ln for ln in PINS.splitlines(True) if ln.startswith("pin p_TH22_1_r1 "))


def edit(text: str, old: str, new: str, final: bool = False) -> str:
    """text with its one occurrence of old (after DRT-0198 if final) replaced by new."""
    head, tail = text.split(FINAL) if final else ("", text)
    assert tail.count(old) == 1, old
    return head + (FINAL if final else "") + tail.replace(old, new)


def probe(tmp_path, monkeypatch, summary=SUMMARY, drt=DRT, log=LOG, rc=0, cells=("TH22_1",)) -> dict:
    """rp.run() with a stand-in for openroad that writes these texts (None: no file)."""
    def openroad(cmd, cwd, env, stdout, stderr):
        out = Path(env["RP_OUT"])
        for name, text in (("summary.txt", summary), ("drt.rpt", drt)):
            if text is not None:
                (out / name).write_text(text)
        stdout.write(log)
        return subprocess.CompletedProcess(cmd, rc)
    monkeypatch.setattr(rp, "subprocess", SimpleNamespace(run=openroad, STDOUT=subprocess.STDOUT))
    monkeypatch.setattr(rp, "shutil", SimpleNamespace(which=lambda name: "/stand-in/openroad", rmtree=shutil.rmtree))
    lefs = [rp.ROOT / "cells" / c / f"{c}.lef" for c in cells]
    return rp.run("platform", list(cells), lefs, tmp_path / "platform", 1)


def test_base_case_passes(tmp_path, monkeypatch):
    r = probe(tmp_path, monkeypatch)
    assert r["fails"] == []
    assert r["drc"] == 0 and r["drc_kinds"] == {}
    lg = r["log"]
    assert (lg["drc_log"], lg["wire_um"], lg["vias"], lg["unvisited"]) == (0, 213, 35, [])
    assert lg["wire_layers"]["Metal2"] == 101 and lg["upvia"] == {
        "GatPoly": 0, "Metal1": 22, "Metal2": 13, "Metal3": 0, "Metal4": 0, "Metal5": 0, "TopMetal1": 0}
    assert len(r["s"]["pin"]) == 6 and r["s"]["design_is_routed"] == [["1"]]


def test_drc_report_with_one_violation(tmp_path, monkeypatch):
    assert rp.parse_drc(CASES / "drt_1.rpt") == (1, {"Metal Spacing": 1})
    r = probe(tmp_path, monkeypatch, drt=DRT_1, log=LOG_1)
    assert r["fails"] == ["1 DRC violations from detailed_route: Metal Spacing 1"]


@pytest.mark.parametrize("drt, log, fails", [
    (DRT_1, LOG, ["DRC report holds 1 violations, the log's last DRT-0199 says 0",
                  "1 DRC violations from detailed_route: Metal Spacing 1"]),
    (DRT, LOG_1, ["DRC report holds 0 violations, the log's last DRT-0199 says 1"]),
])
def test_drc_report_and_log_disagree(tmp_path, monkeypatch, drt, log, fails):
    assert probe(tmp_path, monkeypatch, drt=drt, log=log)["fails"] == fails


def test_last_drc_count_of_the_log_counts_in_both_orders():
    assert rp.parse_log(LOG)["drc_log"] == 0     # 1, then 0
    swapped = LOG.replace("violations = 1.", "violations = x.").replace("violations = 0.", "violations = 1.")
    assert rp.parse_log(swapped.replace("violations = x.", "violations = 0."))["drc_log"] == 1   # 0, then 1


# (summary, log, DRC report): (old, new, only after DRT-0198) or None; the verdict's failures
BROKEN = {
    "net without wire": (("net pi8 2 1\n", "net pi8 2 0\n"), None, None, ["open: net pi8 has no wire"]),
    "design not routed": (("design_is_routed 1", "design_is_routed 0"), None, None,
                          ["design_is_routed is 0: unrouted nets"]),
    "pin not visited": (None, (FINAL, "Error: n_TH22_1_r0_A 1 pin not visited #guides = 3\n" + FINAL), None,
                        ["open: net n_TH22_1_r0_A, 1 pin(s) not reached (DRT connectivity check)"]),
    "net with 1 terminal": (("net po5 2 1", "net po5 1 1"), None, None,
                            ["net po5 has 1 terminal(s): nothing for the router to reach"]),
    "pin without Via1": (("pin p_TH22_1_r1 B n_TH22_1_r1_B 1 1 1", "pin p_TH22_1_r1 B n_TH22_1_r1_B 1 1 0"),
                         None, None, ["p_TH22_1_r1/B: no Via1 of net n_TH22_1_r1_B lands on the pin's Metal1"]),
    "pin on no net": (("pin p_TH22_1_r0 Y n_TH22_1_r0_Y 1 1 1 0.480 1.260 0", "pin p_TH22_1_r0 Y - 0 0 0 - - -"),
                      None, None, ["p_TH22_1_r0/Y is on no net"]),
    "no pin listed": ((PINS, ""), None, None, ["no project pin listed"] + [
        f"p_TH22_1_r{r}/{p}: a signal pin of TH22_1.lef that the summary does not list" for r in (0, 1) for p in "ABY"]),
    "signal wire on Metal1": (None, ("Total wire length = 213 um.\nTotal wire length on LAYER Metal1 = 0 um.",
                                     "Total wire length = 214 um.\nTotal wire length on LAYER Metal1 = 1 um.", True),
                              None, ["1 um of signal wire on Metal1 (routing is Metal2 up)"]),
    "project cell not in MX": (("p_TH22_1_r1 TH22_1 1 MX", "p_TH22_1_r1 TH22_1 1 R0"), None, None,
                               ["TH22_1 stands in ['R0'], not in both R0 and MX"]),
    "project cell not in R0": (("p_TH22_1_r0 TH22_1 0 R0", "p_TH22_1_r0 TH22_1 0 MX"), None, None,
                               ["TH22_1 stands in ['MX'], not in both R0 and MX"]),
    "kit cell not in MX": (("d_TH22_1_r1_A sg13g2_inv_1 1 MX", "d_TH22_1_r1_A sg13g2_inv_1 1 R0"), None, None,
                           ["sg13g2_inv_1 stands in ['R0'], not in both R0 and MX"]),
    "DRC report line cut": (None, None, ("violation type:", "violation typ:"),
                            ["{out}/drt.rpt:1: unparsed line: 'violation typ: Metal Spacing'"]),
    "log cut before the final summary": (None, (LOG[LOG.index(FINAL):], ""), None,
                                         ["log: no DRT-0198 'Complete detail routing' line"]),
    "up-via table disagrees": (None, ("    Metal1    22", "    Metal1    21", True), None,
                               ["log: the final detailed_route summary is inconsistent (layers or via totals)"]),
}


@pytest.mark.parametrize("name", BROKEN)
def test_each_broken_rule_fails(tmp_path, monkeypatch, name):
    s, lg, d, fails = BROKEN[name]
    log = LOG_1 if d else LOG       # a report with one violation goes with a log that counts one
    r = probe(tmp_path, monkeypatch, summary=edit(SUMMARY, *s) if s else SUMMARY,
              log=edit(log, *lg) if lg else log, drt=edit(DRT_1, *d) if d else DRT)
    assert r["fails"] == [f.format(out=tmp_path / "platform") for f in fails]


def test_project_cell_absent_fails(tmp_path, monkeypatch):
    r = probe(tmp_path, monkeypatch, cells=("TH22_1", "TH23_1"))
    assert r["fails"] == ["TH23_1 stands in [], not in both R0 and MX"] + [
        f"p_TH23_1_r{r}/{p}: a signal pin of TH23_1.lef that the summary does not list" for r in (0, 1) for p in "ABCY"]


@pytest.mark.parametrize("old, new, line, words", [
    ("pin p_TH22_1_r0 A n_TH22_1_r0_A 1 0 1 1.440 2.100 0\n", "pin p_TH22_1_r0 A n_TH22_1_r0_A 1 0 1 1.440 2.100\n",
     41, "unparsed line"),
    ("signal_nets 16", "signal_net 16", 40, "unparsed line"),
    ("net pi8 2 1\n", "net pi8 2 x\n", 36, "unparsed line"),
    ("net pi8 2 1\n", "net pi8 two 1\n", 36, "unparsed line"),
    ("pin p_TH22_1_r1 B n_TH22_1_r1_B 1 1 1", "pin p_TH22_1_r1 B n_TH22_1_r1_B 1 1 one", 45, "unparsed line"),
    ("status complete\n", "", None, "no line 'status complete'"),
    ("status complete\n", "status complete\nstatus complete\n", None, "no line 'status complete'"),
])
def test_garbled_summary_fails(tmp_path, monkeypatch, old, new, line, words):
    r = probe(tmp_path, monkeypatch, summary=edit(SUMMARY, old, new))
    path = tmp_path / "platform" / "summary.txt"
    assert len(r["fails"]) == 1 and r["fails"][0].startswith(f"{path}:{line}: " if line else f"{path}: ")
    assert words in r["fails"][0] and "s" not in r


@pytest.mark.parametrize("summary, drt, log, fails", [
    (None, DRT, LOG, "summary missing: {out}/summary.txt"),
    (SUMMARY, None, LOG, "detailed_route DRC report missing: {out}/drt.rpt"),
    (SUMMARY, DRT, "", "log: no DRT-0199 'Number of violations' line"),
    (SUMMARY, DRT, "route_probe: FAIL: TH22_1: not on SITE CoreSite\n",
     "openroad exited 1: route_probe: FAIL: TH22_1: not on SITE CoreSite"),
])
def test_missing_output_fails(tmp_path, monkeypatch, summary, drt, log, fails):
    r = probe(tmp_path, monkeypatch, summary=summary, drt=drt, log=log, rc=1 if "FAIL" in log else 0)
    assert r["fails"] == [fails.format(out=tmp_path / "platform")]


def test_log_cut_inside_the_final_summary_fails():
    lines = LOG.splitlines(True)
    start = lines.index(FINAL)
    total = next(i for i in range(start, len(lines)) if lines[i].strip() == "35")
    for n in range(start, total):       # lines[:n]: from no DRT-0198 line to all but the up-via total
        with pytest.raises(rp.ProbeError):
            rp.parse_log("".join(lines[:n]))
    with pytest.raises(rp.ProbeError, match="inconsistent"):
        rp.parse_log("".join(lines[:total]) + "          3")
    assert rp.parse_log("".join(lines[:total + 1]))["vias"] == 35


def test_missing_lef_fails_with_its_name_before_openroad(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rp, "shutil", SimpleNamespace(which=lambda name: pytest.fail(f"looked up {name}")))
    none = (tmp_path / "none.lef").resolve()
    rc = rp.main(["--tracks", "platform", "--out", str(tmp_path / "out"), "--report", str(tmp_path / "r.md"),
                  "--lef", f"TH23_1={none}", "TH22_1", "NOPE_1", "TH23_1"])
    assert rc == 1 and not (tmp_path / "out").exists()
    said = ["route_probe: FAIL: NOPE_1: LEF missing: cells/NOPE_1/NOPE_1.lef",
            f"route_probe: FAIL: TH23_1: LEF missing: {none}"]
    assert capsys.readouterr().out.splitlines() == said
    report = (tmp_path / "r.md").read_text()
    assert "**Verdict: FAIL** (no run: a LEF is missing)" in report
    assert [ln for ln in report.splitlines() if ln.startswith("- ")] == ["- " + x.split("FAIL: ")[1] for x in said]


def test_project_instance_without_pin_lines_fails(tmp_path, monkeypatch):
    # each signal pin of the cell's LEF in each row must be listed (the first probe checked only that some pin was)
    fails = probe(tmp_path, monkeypatch, summary=edit(SUMMARY, PINS_R1, ""))["fails"]
    assert fails == [f"p_TH22_1_r1/{p}: a signal pin of TH22_1.lef that the summary does not list" for p in "ABY"]
