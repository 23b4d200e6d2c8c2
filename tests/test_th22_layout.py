"""TH22_1's layout generator: 8 sites with the P+ Activ edge.pactiv from each side, and 7 sites refused
(the 7 gate columns and 8 nodes of the strip need 3.61 um; 7 sites leave 3.36 - 2 x 0.11 = 3.14 um)."""

import pytest

from clockless_bridge.layout import LayoutError
from clockless_bridge.layout.build import load_generator
from clockless_bridge.template import Template

T = Template()


def test_eight_sites_with_pactiv_margins():
    gen = load_generator("TH22_1")
    c = gen.build(T)
    assert c.width == 8 * T.nm("row.site") == 3840
    act = [b for b in c.on("Activ") if b.y0 >= T.nm("nmos.y0") and b.y1 <= T.nm("pmos.y1")]  # taps excluded
    assert min(b.x0 for b in act) >= T.nm("edge.pactiv")
    assert c.width - max(b.x1 for b in act) >= T.nm("edge.pactiv")


def test_seven_sites_are_refused(monkeypatch):
    gen = load_generator("TH22_1")
    monkeypatch.setattr(gen, "SITES", 7)
    with pytest.raises(LayoutError, match="too wide for 7 sites"):
        gen.build(T)
