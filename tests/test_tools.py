"""A missing tool stops the build with a message that names it and what it is for."""

import subprocess
import sys

import pytest

from clockless_bridge.template import ROOT
from clockless_bridge.tools import ToolError, require


def test_present_tool_is_found():
    assert "sh" in require(["sh"])


def test_missing_tool_names_itself_and_its_use(tmp_path):
    with pytest.raises(ToolError) as e:
        require(["sh", "ngspice"], path=str(tmp_path))    # an empty PATH: nothing is found
    msg = str(e.value)
    assert "missing tool: ngspice (needed for characterisation" in msg
    assert "missing tool: sh" in msg


def test_command_line_exits_non_zero(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "src/clockless_bridge/tools.py"), "nokit-sim"],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "missing tool: nokit-sim" in r.stderr
