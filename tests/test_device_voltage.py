"""The device-voltage check (architecture section 3; design review DR3): netlist and waveform reading, the
ratio to each rating just past its limit, the worst picked in both orders, and every unreadable input or
failed run an error (exit 1, no figure), never a pass or a zero."""

import os
import stat
import struct
import sys
from pathlib import Path

import pytest

from clockless_bridge import device_voltage as dv

CASES = Path(__file__).parent / "cases" / "device_voltage"


def good() -> dv.Subckt:
    return dv.parse_subckt((CASES / "good.spice").read_text(), "LSUP_DR_1")


def raw_bytes(names: list[str], rows: list[list[float]], points: int | None = None) -> bytes:
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(r)}d", *r) for r in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + data


def bench_nodes(sub: dv.Subckt) -> list[str]:
    """Every node the check reads for `sub`, as the bench names them (ground left out)."""
    out = set()
    for inst, tag in dv.INSTANCES:
        out.update(n for n in dv.instance_nodes(sub, inst, dv.connections(tag)).values() if n != "0")
    return sorted(out)


def waves(sub: dv.Subckt, level: dict[str, float], n: int = 3) -> dict[str, list[float]]:
    """Constant waveforms (`level` by bench node, others 0 V) over n points."""
    w = {"time": [i * 1e-9 for i in range(n)]}
    for node in bench_nodes(sub):
        w[node] = [level.get(node, 0.0)] * n
    return w


# ---- netlists

def test_good_netlist_devices_models_and_nodes():
    sub = good()
    assert sub.ports == ("A_T", "A_F", "Y_T", "Y_F", "VDD", "VDDH", "VSS")
    assert [(d.name, d.model) for d in sub.devices] == [
        ("x0", "sg13_lv_nmos"), ("x1", "sg13_lv_pmos"), ("x2", "sg13_hv_nmos"), ("x3", "sg13_hv_pmos"),
        ("mno_t", "sg13_hv_nmos")]
    x1 = sub.devices[1]
    assert (x1.d, x1.g, x1.s, x1.b) == ("ab_t", "a_t", "vdd__1", "vdd")
    assert [d.rating for d in sub.devices] == [1.32, 1.32, 3.6, 3.6, 3.6]


@pytest.mark.parametrize("case", ["unknown_model", "three_nodes", "diode", "no_subckt", "no_ends",
                                  "param_before_model", "no_device", "twice"])
def test_bad_netlist_fails(case):
    with pytest.raises(dv.CheckError):
        dv.parse_subckt((CASES / f"{case}.spice").read_text(), "LSUP_DR_1")


def test_ports_other_than_the_shifters_fail(tmp_path):
    text = (CASES / "good.spice").read_text().replace("A_T A_F Y_T Y_F VDD VDDH VSS", "A_T A_F Y_T Y_F VDD VSS", 1)
    sub = dv.parse_subckt(text, "LSUP_DR_1")
    with pytest.raises(dv.CheckError, match="ports"):
        dv.write_deck(sub, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "dv.raw")


def test_deck_saves_every_device_node_of_both_copies(tmp_path):
    deck = dv.write_deck(good(), tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "dv.raw")
    save = next(ln for ln in deck.splitlines() if ln.startswith(".save"))
    for node in ("x1.ab_t", "x2.ab_t", "x1.x_t", "x2.vdd__1", "a_t", "y_t_load", "y_t_open", "vdd", "vddh"):
        assert f"v({node})" in save.split()
    assert "v(0)" not in save
    assert "x1 a_t a_f y_t_load y_f_load vdd vddh 0 LSUP_DR_1" in deck


# ---- waveforms

def test_raw_round_trip(tmp_path):
    p = tmp_path / "a.raw"
    p.write_bytes(raw_bytes(["time", "v(a)", "v(x1.b)"], [[0, 1, 2], [1e-9, 1.5, -0.5]]))
    w = dv.read_raw(p)
    assert w == {"time": [0, 1e-9], "a": [1, 1.5], "x1.b": [2, -0.5]}


@pytest.mark.parametrize("mangle", ["truncated", "no_points", "one_point", "no_binary", "garbled_variable",
                                    "nan", "time_backwards", "extra_bytes", "missing_file"])
def test_bad_waveform_fails(tmp_path, mangle):
    names, rows = ["time", "v(a)"], [[0, 1], [1e-9, 2], [2e-9, 3]]
    data = raw_bytes(names, rows)
    if mangle == "truncated":
        data = data[:-4]
    elif mangle == "no_points":
        data = raw_bytes(names, [], points=0)
    elif mangle == "one_point":
        data = raw_bytes(names, rows[:1])
    elif mangle == "no_binary":
        data = data.replace(b"Binary:\n", b"Values:\n")
    elif mangle == "garbled_variable":
        data = data.replace(b"\t1\tv(a)\tvoltage", b"\tx\tv(a)")
    elif mangle == "nan":
        data = raw_bytes(names, [[0, 1], [1e-9, float("nan")], [2e-9, 3]])
    elif mangle == "time_backwards":
        data = raw_bytes(names, [[0, 1], [2e-9, 2], [1e-9, 3]])
    elif mangle == "extra_bytes":
        data = data + b"\0" * 8
    p = tmp_path / "a.raw"
    if mangle != "missing_file":
        p.write_bytes(data)
    with pytest.raises(dv.CheckError):
        dv.read_raw(p)


def test_missing_node_fails():
    sub = good()
    w = waves(sub, {})
    del w["x2.x_t"]
    with pytest.raises(dv.CheckError, match="x2.x_t"):
        dv.stresses(sub, w)


# ---- ratios just past each rating, and the worst in both orders

def worst_of(sub, level):
    return dv.worst(dv.stresses(sub, waves(sub, level)))


def test_lv_just_past_its_rating():
    sub = good()
    at = worst_of(sub, {"a_t": 1.32})        # X0: |Vgs| = 1.32 V, X1: |Vgd| to ab_t 0 V
    assert at.ratio == pytest.approx(1.0) and at.model.startswith("sg13_lv")
    past = worst_of(sub, {"a_t": 1.33})
    assert past.ratio == pytest.approx(1.33 / 1.32) and past.ratio > 1
    assert past.device == "x1.x0" and past.pair == "gs"


def test_hv_just_past_its_rating():
    sub = good()
    at = worst_of(sub, {"vddh": 3.6})        # X3: |Vgs| = 3.6 V (gate x_t at 0 V), |Vds| 3.6 V (Y_T at 0 V)
    assert at.ratio == pytest.approx(1.0) and at.model == "sg13_hv_pmos"
    past = worst_of(sub, {"vddh": 3.61})
    assert past.ratio == pytest.approx(3.61 / 3.6) and past.ratio > 1


@pytest.mark.parametrize("pair, level", [("gd", {"y_t_load": 3.61, "x1.x_t": 0.0, "vddh": 1.8}),     # X3
                                         ("ds", {"y_t_load": 3.61, "x1.x_t": 1.8, "vddh": 1.8})])    # MNO_T
def test_each_pair_just_past_the_hv_rating(pair, level):
    w = worst_of(good(), level)
    assert w.pair == pair and w.ratio == pytest.approx(3.61 / 3.6)


def test_worst_in_both_orders():
    sub = good()
    # x_t of one copy at 3.7 V, of the other at 3.65 V: the worst is in the copy at 3.7 V, whichever comes first
    for hi, lo in (("x1", "x2"), ("x2", "x1")):
        items = dv.stresses(sub, waves(sub, {f"{hi}.x_t": 3.7, f"{lo}.x_t": 3.65}))
        for order in (items, list(reversed(items))):
            w = dv.worst(order)
            assert w.device.startswith(f"{hi}.") and w.volts == pytest.approx(3.7)


def test_lv_ratio_beats_a_larger_hv_voltage():
    sub = good()
    w = worst_of(sub, {"x1.x_t": 3.3, "x2.x_t": 3.3, "a_t": 1.4})     # 3.3 / 3.6 = 0.917 < 1.4 / 1.32
    assert w.model.startswith("sg13_lv") and w.ratio == pytest.approx(1.4 / 1.32)


@pytest.mark.parametrize("first", [True, False])
def test_largest_over_time_in_both_orders(first):
    sub = good()
    w = waves(sub, {}, n=3)
    w["x1.x_t"] = [3.7, 3.0, 3.2] if first else [3.2, 3.0, 3.7]
    s = dv.worst(dv.stresses(sub, w))
    assert s.volts == pytest.approx(3.7) and s.time_s == (0.0 if first else 2e-9)


@pytest.mark.parametrize("first", [True, False])
def test_excursions_largest_in_both_orders(first):
    sub = good()
    w = waves(sub, {"vddh": 3.3, "vdd": 1.2}, n=2)
    hi, lo = [3.35, 3.3], [3.31, 3.3]
    w["y_t_load"], w["x2.x_t"] = (hi, lo) if first else (lo, hi)
    w["x1.ab_t"] = [1.25, 1.2]          # a node of sg13_lv devices, 50 mV above VDD
    w["x2.ab_t"] = [-0.02, 0.0]
    e = dv.excursions(sub, w, 1.2, 3.3)
    assert e["vddh"][1] == ("y_t_load" if first else "x2.x_t") and e["vddh"][0] == pytest.approx(0.05)
    assert e["vss"][1] == "x2.ab_t" and e["vss"][0] == pytest.approx(0.02)
    assert e["vdd"][1] == "x1.ab_t" and e["vdd"][0] == pytest.approx(0.05)


def test_time_above_the_rating():
    t = [0.0, 1e-12, 2e-12, 3e-12]
    assert dv.time_above(t, [3.5, 3.7, 3.7, 3.5], 3.6) == pytest.approx(2e-12)    # 0.5 + 1 + 0.5 ps
    assert dv.time_above(t, [3.5, 3.6, 3.6, 3.5], 3.6) == 0.0


def test_empty_list_fails():
    with pytest.raises(dv.CheckError):
        dv.worst([])


# ---- the command: a failed run or a missing input exits 1 with no figure

FAKE = """#!{py}
import os, shutil, sys
src = os.environ.get("FAKE_RAW")
if src:
    shutil.copy(src, "dv.raw")
print(os.environ.get("FAKE_OUT", "No. of Data Rows : 3"))
sys.exit(int(os.environ.get("FAKE_RC", "0")))
"""


@pytest.fixture
def command(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE.format(py=sys.executable))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    pdk = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    pdk.mkdir(parents=True)
    (pdk / ".spiceinit").write_text("* test\n")
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    sub = good()
    names = ["time"] + [f"v({n})" for n in bench_nodes(sub)]
    rows = [[t] + [0.0] * (len(names) - 1) for t in (0.0, 1e-9, 2e-9)]
    for r in rows:
        r[names.index("v(vddh)")] = 3.3
        r[names.index("v(vdd)")] = 1.2
    raw = tmp_path / "good.raw"
    raw.write_bytes(raw_bytes(names, rows))
    env = {"PDK_ROOT": str(tmp_path / "pdk"), "SIGNOFF_HEADER": str(header),
           "SIGNOFF_NETLIST": str(CASES / "good.spice"), "SIGNOFF_DIR": str(run),
           "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDH": "3.3", "FAKE_RAW": str(raw)}
    for k, v in env.items():
        monkeypatch.setenv(k, v)
    return {"fake": str(fake), "names": names, "rows": rows, "tmp": tmp_path}


def test_command_prints_the_figure(command, capsys):
    assert dv.main(["--ngspice", command["fake"]]) == 0
    out = capsys.readouterr().out
    assert "worst_ratio = 0.916667" in out           # 3.3 V across an sg13_hv device
    assert "device_voltage: worst x1.x3 (sg13_hv_pmos) |Vgs| 3.3000 V" in out


def bad_raw(command, drop=None, points=None):
    names, rows = list(command["names"]), [list(r) for r in command["rows"]]
    if drop:
        k = names.index(drop)
        names.pop(k)
        for r in rows:
            r.pop(k)
    if points == 0:
        rows = []
    p = command["tmp"] / "bad.raw"
    p.write_bytes(raw_bytes(names, rows))
    return str(p)


@pytest.mark.parametrize("fault", ["exit_1", "error_line", "aborted", "no_raw", "missing_node", "empty_raw",
                                   "no_vddh", "garbled_vdd", "no_netlist", "unknown_model"])
def test_command_fails_without_a_figure(command, capsys, monkeypatch, fault):
    if fault == "exit_1":
        monkeypatch.setenv("FAKE_RC", "1")
    elif fault == "error_line":
        monkeypatch.setenv("FAKE_OUT", "Error: unknown subckt: x1 a_t a_f LSUP_DR_1")
    elif fault == "aborted":
        monkeypatch.setenv("FAKE_OUT", "doAnalyses: TRAN:  Timestep too small; run simulation(s) aborted")
    elif fault == "no_raw":
        monkeypatch.delenv("FAKE_RAW")
    elif fault == "missing_node":
        monkeypatch.setenv("FAKE_RAW", bad_raw(command, drop="v(x2.x_t)"))
    elif fault == "empty_raw":
        monkeypatch.setenv("FAKE_RAW", bad_raw(command, points=0))
    elif fault == "no_vddh":
        monkeypatch.delenv("SIGNOFF_VDDH")
    elif fault == "garbled_vdd":
        monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    elif fault == "no_netlist":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(command["tmp"] / "none.spice"))
    elif fault == "unknown_model":
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "unknown_model.spice"))
    assert dv.main(["--ngspice", command["fake"]]) == 1
    cap = capsys.readouterr()
    assert "worst_ratio" not in cap.out and "FAILED" in cap.err
