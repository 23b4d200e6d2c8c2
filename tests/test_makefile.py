"""The README's `make` builds, proves and signs off every cell of the signoff configuration: the Makefile's
default cell list is [library] cells of signoff/clockless_bridge.toml, and a dry run names every cell in
each build step. CELLS= narrows the build steps; a configuration with no cells line stops make."""

import subprocess
import tomllib

from clockless_bridge.template import ROOT

CONFIG = ROOT / "signoff" / "clockless_bridge.toml"
DOUBLE = {"LSUP_DR_1"}          # the Makefile's DOUBLE_CELLS: its own SITE, not in the route probe's rows


def make(*args: str, check: bool = True) -> subprocess.CompletedProcess:
    r = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)
    if check:
        assert r.returncode == 0, r.stderr
    return r


def config_cells() -> list[str]:
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert cells, "the configuration names no cell"
    return cells


def test_default_cells_are_the_configurations():
    assert make("-s", "cells").stdout.split() == config_cells()


def lines_of(out: str, needle: str) -> list[str]:
    found = [line for line in out.splitlines() if needle in line]
    assert found, f"no line with {needle!r} in the dry run"
    return found


def test_dry_run_of_make_names_every_cell_in_each_build_step():
    out = make("-n").stdout.replace("\\\n", " ")        # a command continued over lines is one line
    cells = config_cells()
    for needle in ("clockless_bridge.layout.build", "clockless_bridge.lef", "signoff extract",
                   "clockless_bridge.characterise", "route_probe.py"):
        line = lines_of(out, needle)[0]
        # the route probe places CoreSite rows: a double-height cell is named on its own line as not probed
        want = [c for c in cells if c not in DOUBLE] if needle == "route_probe.py" else cells
        missing = [c for c in want if c not in line.split() and f"{c};" not in line]
        assert not missing, f"{needle}: {missing} not named in {line!r}"
    for c in set(cells) & DOUBLE:
        assert f"not probed (double height): {c}" in out
    # the proof of every gate, the sign-off of the whole configuration, and stage lines with their minutes
    assert lines_of(out, "clockless_bridge.hysteresis")
    assert "signoff run signoff/clockless_bridge.toml" in out
    for stage in ("views", "characterise", "hysteresis", "route-probe", "signoff"):
        assert f"== stage {stage}:" in out and f"== stage {stage} done:" in out


def test_route_probe_leaves_out_a_double_height_cell_only():
    out = make("-n", "route-probe", "CELLS=TH22_1 LSUP_DR_1").stdout
    assert "not probed (double height): LSUP_DR_1" in out
    assert lines_of(out, "route_probe.py")[0].split()[-1] == "TH22_1"
    alone = make("-n", "route-probe", "CELLS=LSUP_DR_1").stdout
    assert "route_probe.py" not in alone and "not probed (double height): LSUP_DR_1" in alone


def test_cells_narrow_the_build_steps():
    out = make("-n", "CELLS=TH22_1").stdout
    line = lines_of(out, "clockless_bridge.layout.build")[0]
    assert line.split()[-1] == "TH22_1" and "TH23_1" not in line
    assert "clockless_bridge.hysteresis TH22_1" in out


def test_a_configuration_without_a_cells_line_stops_make(tmp_path):
    bad = tmp_path / "nocells.toml"
    bad.write_text(CONFIG.read_text().replace("cells = [", "cell_list = ["))
    r = make("-s", "cells", f"CONFIG={bad}", check=False)
    assert r.returncode != 0 and "no cells read" in r.stderr


def test_a_cells_line_over_two_lines_stops_make(tmp_path):
    bad = tmp_path / "split.toml"
    text = CONFIG.read_text()
    assert 'cells = ["TH22_1", ' in text
    bad.write_text(text.replace('cells = ["TH22_1", ', 'cells = ["TH22_1",\n    '))
    r = make("-s", "cells", f"CONFIG={bad}", check=False)
    assert r.returncode != 0 and "no cells read" in r.stderr
