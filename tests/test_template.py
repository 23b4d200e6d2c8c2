"""The template reader: the committed template reads and is current; a missing file, a garbled entry,
an off-grid number and a value just past its rule's limit each fail."""

import re
from pathlib import Path

import pytest

from clockless_bridge.template import DEFAULT, ROOT, Template, TemplateError

SRC = DEFAULT.read_text()


def variant(tmp_path: Path, old: str, new: str) -> Path:
    assert old in SRC, old
    p = tmp_path / "template.toml"
    p.write_text(SRC.replace(old, new, 1))
    return p


def test_committed_template_reads_and_keeps_every_margin():
    t = Template()
    assert t.nm("row.height") == 3780 and t.nm("row.site") == 480
    assert all(c.margin_nm >= 0 for c in t.checks)
    # expressions resolve to the numbers the plan states
    assert t.nm("gap.contacted") == 380 and t.nm("gap.end") == 340 and t.nm("hold.w") == 300
    assert t.nm("double.nw33_side") == 2040 and t.nm("double.nw12_stop") == 860
    assert t.nm("double.nw12_y1") == 5810


def test_markdown_page_is_current():
    assert (ROOT / "spec" / "template.md").read_text() == Template().markdown()


def test_missing_file_fails(tmp_path):
    with pytest.raises(TemplateError, match="not found"):
        Template(tmp_path / "none.toml")


def test_bad_toml_fails(tmp_path):
    p = variant(tmp_path, "height = {value = 3.78,", "height = {value = 3.78x,")
    with pytest.raises(TemplateError, match="not valid TOML"):
        Template(p)


def test_garbled_key_fails(tmp_path):
    p = variant(tmp_path, 'y0    = {value = 0.48, source', 'y0    = {valeu = 0.48, source')
    with pytest.raises(TemplateError, match="garbled entry"):
        Template(p)


def test_unknown_name_in_expression_fails(tmp_path):
    p = variant(tmp_path, 'value = "nwell.y0", source = "kit: the 1.2 V', 'value = "nwell.yo", source = "kit: the 1.2 V')
    with pytest.raises(TemplateError, match="unknown name 'nwell.yo'"):
        Template(p)


def test_value_that_is_not_a_number_fails(tmp_path):
    p = variant(tmp_path, 'w_max = {value = 0.74,', 'w_max = {value = true,')
    with pytest.raises(TemplateError, match="not a number"):
        Template(p)


def test_off_grid_value_fails(tmp_path):
    p = variant(tmp_path, "y0    = {value = 0.48,", "y0    = {value = 0.482,")
    with pytest.raises(TemplateError, match="off the 0.005 um grid"):
        Template(p)


def test_self_reference_fails(tmp_path):
    p = variant(tmp_path, 'pitch = {value = "row.site"', 'pitch = {value = "tapcont.pitch + 0"')
    with pytest.raises(TemplateError, match="itself"):
        Template(p)


@pytest.mark.parametrize("old,new,rule", [
    # NMOS band 5 nm lower: the NFET gates come 0.295 um from the VSS tap's pSD (pSD.j 0.30)
    ("y0    = {value = 0.48,", "y0    = {value = 0.475,", "pSD.j"),
    # PMOS band 5 nm higher: the PFET gates sit 0.295 um inside the pSD edge (pSD.i 0.30)
    ("y1    = {value = 3.30,", "y1    = {value = 3.305,", "pSD.i"),
    # track 1 5 nm lower: its poly contact comes 0.135 um from the NMOS band (Cnt.e 0.14)
    ("t1 = {value = 1.36,", "t1 = {value = 1.355,", "Cnt.e"),
    # NWell 5 nm lower at the top: the VDD tap is enclosed by 0.235 um (NW.e 0.24)
    ("y1    = {value = 4.17,", "y1    = {value = 4.165,", "NW.e"),
    # the 3.3 V NWell inset 5 nm smaller: 0.235 um from the VSS tap (NW.f 0.24)
    ("nw33_inset = {value = 0.39,", "nw33_inset = {value = 0.385,", "NW.f"),
    # ThickGateOx inset 5 nm smaller: mirrored shifters 0.85 um apart (TGO.e 0.86)
    ("tgo_inset = {value = 0.43,", "tgo_inset = {value = 0.425,", "TGO.e"),
    # P+ Activ 5 nm nearer the side than edge.pactiv (the 0.105 um the first TH22_1 redraw kept): the pSD
    # that reaches 0.07 um past the side encloses it by 0.175 um (pSD.c 0.18)
    ('pactiv = {value = "pSD.c - psd.x_ext",', "pactiv = {value = 0.105,", "pSD.c"),
    # edge wires (DR16), each 5 nm past its rule: the VSS-edge wire 0.065 um above the tap Activ (Gat.d);
    # 0.125 um wide (Gat.a1); a passed NMOS from 0.705 um, its end cap 0.175 um from the wire (Gat.b); a
    # passed NMOS 0.735 um wide, 0.305 um from the NWell (NW.d); the VDD-edge wire 0.065 um below the tap
    # (Gat.d); a passed PMOS to 3.075 um (Gat.b); a passed PMOS 1.015 um wide, 0.305 um inside (NW.c)
    ("vss_y0 = {value = 0.22,", "vss_y0 = {value = 0.215,", "Gat.d"),
    ("vss_y1 = {value = 0.35,", "vss_y1 = {value = 0.345,", "Gat.a1"),
    ("pass_n_y0 = {value = 0.71,", "pass_n_y0 = {value = 0.705,", "Gat.b"),
    ("pass_n_w_max = {value = 0.73,", "pass_n_w_max = {value = 0.735,", "NW.d"),
    ("vdd_y1 = {value = 3.56,", "vdd_y1 = {value = 3.565,", "Gat.d"),
    ("vdd_y0 = {value = 3.43,", "vdd_y0 = {value = 3.435,", "Gat.a2"),
    ("pass_p_y1 = {value = 3.07,", "pass_p_y1 = {value = 3.075,", "Gat.b"),
    ("pass_p_w_max = {value = 1.01,", "pass_p_w_max = {value = 1.015,", "NW.c"),
    # the Metal2 jumper: 0.195 um wide (Mn.a); 0.715 um long, 0.143 um2 at 0.2 um (Mn.d); 0.405 um from a
    # pin, a router's Metal2 0.205 um from it (Mn.b)
    ("w = {value = 0.20, source", "w = {value = 0.195, source", "Mn.a"),
    ("len_min = {value = 0.72,", "len_min = {value = 0.715,", "Mn.d"),
    ("pin_clear = {value = 0.41,", "pin_clear = {value = 0.405,", "Mn.b"),
])
def test_value_just_past_its_rule_fails(tmp_path, old, new, rule):
    p = variant(tmp_path, old, new)
    with pytest.raises(TemplateError, match=re.escape(rule)):
        Template(p)


@pytest.mark.parametrize("old,new,rule", [
    # review case 1, the plan's first numbers: 3.3 V NWell 0.05 um from the outline, ThickGateOx 0.27 um
    ("nw33_inset = {value = 0.39,", "nw33_inset = {value = 0.05,", "NW.b"),
    ("tgo_inset = {value = 0.43,", "tgo_inset = {value = 0.27,", "TGO.e"),
])
def test_review_case_1_numbers_of_the_plan_fail(tmp_path, old, new, rule):
    with pytest.raises(TemplateError, match=re.escape(rule)):
        Template(variant(tmp_path, old, new))


def test_value_at_its_rule_passes():
    # the checks are >=, not >: the committed template holds checks with a margin of exactly zero
    zero = [c.about for c in Template().checks if c.margin_nm == 0]
    assert any("pSD of the VSS tap to the NFET gates" in a for a in zero)
