"""TH22_1's layout generator refuses 7 sites (the 7 gate columns and 8 nodes of the strip need 3.61 um;
7 sites leave 3.36 - 2 x 0.11 = 3.14 um); its 8 sites with the P+ Activ edge.pactiv from each side are
tests/test_layouts.py's."""

import pytest

from clockless_bridge.layout import LayoutError
from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import Template

T = Template()


def test_seven_sites_are_refused(monkeypatch):
    gen = load_generator("TH22_1")
    monkeypatch.setattr(gen, "SITES", 7)
    with pytest.raises(LayoutError, match="too wide for 7 sites"):
        gen.build(T)
