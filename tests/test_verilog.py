"""The Verilog model writer, on cells built here: a TH22_1-like and a TH23-like statetable cell and a
combinational cell, compiled with iverilog -g2012 and run with vvp in tmp_path. The model against
StateTable.next (every sequence of 4 input vectors from output 0 and from output 1, one input a step)
and over x; inputs that change in one time step against every order of their changes (every pair of
vectors, four ways of driving them); the specify delays to the ps (-gspecify); the header; refusals.
A missing iverilog fails the tests."""

import itertools
import re
import shutil
import subprocess

import pytest

from clockless_bridge.characterise.model import Arc, Cell, InputPin, Leakage, StateTable, Table
from clockless_bridge.characterise.verilog import ENTRY, MAX_INPUTS, VerilogError, next_rows, write_verilog

# The kit's TIMING_DELAY_7x7ds1 grid (sg13g2_stdcell_typ_1p20V_25C.lib): slews ns, loads pF.
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
RISE, FALL = 0.123, 0.0456       # ns at ENTRY; FALL is written 0.046 (1 ps)

TH22 = StateTable(inputs=("A", "B"), node="IQ", rows=(("LL", "L"), ("LH", "N"), ("HL", "N"), ("HH", "H")))
TH23 = StateTable(inputs=("A", "B", "C"), node="IQ", rows=tuple(
    ("".join(v), "H" if v.count("H") >= 2 else "L" if v.count("H") == 0 else "N")
    for v in itertools.product("LH", repeat=3)))


def table(at_entry):
    """7x7 on the grid, `at_entry` at ENTRY, other entries growing with slew and load."""
    i0, j0 = ENTRY
    return Table(SLEWS, LOADS, tuple(tuple(at_entry + 0.01 * (i - i0) + 0.002 * (j - j0) for j in range(7))
                                     for i in range(7)))


class SmallTable:
    """Table-like, 1 x 1 points, smaller than ENTRY (1, 1): model.Table itself refuses fewer than 5 points
    a side, and a 4 x 4 table would still hold ENTRY."""
    slews_ns = (0.0966,)
    loads_pf = (0.0234,)
    values = ((0.1,),)

    def at(self, i, j):
        return self.values[i][j]


def arc(pin, rise=RISE, fall=FALL, rise_table=None, fall_table=None):
    t = table(0.05)
    return Arc(pin, "positive_unate", rise_table or table(rise), t, fall_table or table(fall), t, t, t)


def module_ports(text: str) -> tuple[str, ...]:
    """Port names of the first module in `text`, in order (a list of names or ANSI declarations)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    m = re.search(r"\bmodule\s+[A-Za-z_][A-Za-z0-9_$]*\s*(\(([^)]*)\))?\s*;", text)
    if m is None:
        raise AssertionError("no module header in the text")
    ports = []
    for part in (m.group(2) or "").split(","):
        words = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", part)
        if words:
            ports.append(words[-1])
    return tuple(ports)


def make_cell(name="TH22_1", st=TH22, function=None, inputs=None, arcs=None):
    inputs = inputs or (st.inputs if st else ())
    return Cell(name=name, area_um2=5.0, inputs=tuple(InputPin(p, 0.002, 0.002, 0.002) for p in inputs),
                output="Y", arcs=arcs if arcs is not None else tuple(arc(p) for p in inputs),
                leakage=(Leakage("!A&!B", 100.0),), function=function, statetable=None if function else st)


def icarus(tmp_path, model, bench, specify=False, files=()):
    """Compile the model file and the bench in tmp_path with Icarus Verilog and run it; its stdout. Every
    bench here runs a fixed count of steps and stops (its events run out, or $finish), so no run is bounded
    by time."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp (Icarus Verilog 13) are not on PATH; the Verilog tests need them"
    (tmp_path / "tb.v").write_text(bench)
    for fname, text in files:
        (tmp_path / fname).write_text(text)
    cmd = [iverilog, "-g2012", *(["-gspecify"] if specify else []), "-o", "sim", str(model), "tb.v"]
    r = subprocess.run(cmd, cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stdout + r.stderr
    r = subprocess.run([vvp, "-n", "sim"], cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout


def simulate(tmp_path, cell, bench, specify=False, files=()):
    (tmp_path / f"{cell.name}.v").write_text(write_verilog(cell))
    return icarus(tmp_path, f"{cell.name}.v", bench, specify, files)


def run_scenarios(tmp_path, cell, scenarios):
    """One fresh instance (output x) per scenario; each step sets the inputs, waits 1 ns, prints Y.
    Returns the printed values, scenario by scenario."""
    n = len(cell.inputs)
    bits = ", ".join(f"v{{k}}[{n - 1 - b}]" for b in range(n))
    text = ["`timescale 1ns/1ps", "module tb;"]
    for k, steps in enumerate(scenarios):
        text += [f"reg [{n - 1}:0] v{k};", f"wire y{k};", f"{cell.name} d{k} (y{k}, {bits.format(k=k)});",
                 "initial begin"]
        text += [f"v{k} = {n}'b{vec}; #1 $display(\"{k} %b\", y{k});" for vec in steps]
        text += ["end"]
    text += ["endmodule", ""]
    out = simulate(tmp_path, cell, "\n".join(text))
    got = [[] for _ in scenarios]
    for line in out.splitlines():
        k, y = line.split()
        got[int(k)].append(y)
    return got


def test_th22_from_x_hold_and_x_inputs(tmp_path):
    """One input changes at a time after the first vector (from inputs x and output x); an input at z
    reads as x."""
    scenarios = {                      # input vectors A B -> Y after each
        ("11",): "1", ("00",): "0",
        ("11", "10"): "11", ("11", "01"): "11", ("00", "10"): "00", ("00", "01"): "00",
        ("10",): "x", ("01",): "x", ("10", "11"): "x1", ("x1",): "x",
        ("11", "1x"): "11", ("11", "01", "0x"): "11x", ("00", "0x", "00", "x0"): "0000",
        ("11", "1z"): "11", ("11", "01", "0z"): "11x",
    }
    got = run_scenarios(tmp_path, make_cell(), list(scenarios))
    assert {s: "".join(g) for s, g in zip(scenarios, got)} == scenarios


def reference_rows(st):
    """(vector, Y) rows: for start 0 and 1, the vector that sets it, then every sequence of 4 vectors,
    Y from StateTable.next. Between two vectors the inputs that differ change one at a time, first input
    first, each step a row, so a row changes one input. The row that sets the start changes several
    inputs, all to one level; its statetable row is H or L, so every order of the changes gives `start`
    (test_changes_in_one_time_step takes the other changes of several inputs)."""
    n = len(st.inputs)
    vectors = list(itertools.product((0, 1), repeat=n))
    rows = []
    for start in (0, 1):
        reset = (start,) * n
        assert st.next(dict(zip(st.inputs, reset)), 1 - start) == start
        for seq in itertools.product(vectors, repeat=4):
            rows.append((reset, start))
            y, now = start, list(reset)
            for vec in seq:
                for b in range(n):
                    if now[b] != vec[b]:
                        now[b] = vec[b]
                        y = st.next(dict(zip(st.inputs, now)), y)
                        rows.append((tuple(now), y))
    return rows


@pytest.mark.parametrize("name, st", [("TH22_1", TH22), ("TH23_1", TH23)])
def test_model_against_statetable(tmp_path, name, st):
    cell = make_cell(name, st)
    n = len(st.inputs)
    rows = reference_rows(st)
    mem = "".join("".join(map(str, vec)) + str(y) + "\n" for vec, y in rows)
    bits = ", ".join(f"v[{n - 1 - b}]" for b in range(n))
    bench = f"""`timescale 1ns/1ps
module tb;
reg [{n - 1}:0] v;
reg [{n}:0] mem [0:{len(rows) - 1}];
wire y;
integer k, bad;
{name} dut (y, {bits});
initial begin
	bad = 0;
	$readmemb("vectors.mem", mem);
	for (k = 0; k < {len(rows)}; k = k + 1) begin
		v = mem[k][{n}:1];
		#1;
		if (y !== mem[k][0]) begin
			bad = bad + 1;
			if (bad <= 10) $display("MISMATCH row %0d inputs %b got %b want %b", k, v, y, mem[k][0]);
		end
	end
	$display("CHECKED %0d BAD %0d", k, bad);
end
endmodule
"""
    out = simulate(tmp_path, cell, bench, files=[("vectors.mem", mem)])
    assert out.splitlines()[-1] == f"CHECKED {len(rows)} BAD 0", out
    assert len(next_rows(st)) <= 3 ** (n + 1)


def every_order(st, s, u, v):
    """Y after the inputs go from u to v in one time step from state s (0 or 1): each order of the
    inputs that differ is applied one input at a time through StateTable.next; the state they all give,
    else "x". Written here from itertools.permutations, apart from the writer's Verilog."""
    if not len(u) == len(v) == len(st.inputs):
        raise ValueError(f"vectors {u} and {v} for inputs {st.inputs}")
    changed = [b for b in range(len(u)) if u[b] != v[b]]
    ends = set()
    for order in itertools.permutations(changed):
        y, now = s, list(u)
        for b in order:
            now[b] = v[b]
            y = st.next(dict(zip(st.inputs, now)), y)
        ends.add(y)
    return str(ends.pop()) if len(ends) == 1 else "x"


# Four drivers of the same vector in one time step, one instance each: blocking assignments first input
# first, the same last input first, one always block per input (woken by one event), one continuous
# assign per input (from one reg vector). A model that follows the order of delivery differs between
# them.
WAYS = ("forward", "reverse", "always", "assign")


def bench_one_step(name, st, cases):
    """cases: (reset, u, v, Y after reset, after u, after v); each vector applied to the four instances
    at once, 1 ns apart. Prints each mismatch and CHECKED <steps> BAD <mismatches>."""
    n, ins = len(st.inputs), st.inputs
    bit = {p: f"[{n - 1 - b}]" for b, p in enumerate(ins)}
    mem = "".join("".join("".join(map(str, vec)) for vec in c[:3]) + "".join(c[3:]) + "\n" for c in cases)
    text = ["`timescale 1ns/1ps", "module tb;", f"reg [{3 * n + 2}:0] mem [0:{len(cases) - 1}];",
            f"reg [{n - 1}:0] g, c;", "integer k, bad;"]
    for w in WAYS:
        text.append(f"wire y_{w};")
        if w == "assign":
            text += [f"wire {w}_{p};" for p in ins] + [f"assign {w}_{p} = c{bit[p]};" for p in ins]
        else:
            text += [f"reg {w}_{p};" for p in ins]
        text.append(f"{name} dut_{w} (y_{w}, {', '.join(f'{w}_{p}' for p in ins)});")
    text += [f"always @(g) always_{p} = g{bit[p]};" for p in ins]
    text += [f"task drive (input [{n - 1}:0] x);", "begin",
             *[f"\tforward_{p} = x{bit[p]};" for p in ins],
             *[f"\treverse_{p} = x{bit[p]};" for p in reversed(ins)],
             "\tg = x;", "\tc = x;", "end", "endtask",
             "task check (input want, input integer step);", "begin"]
    for w in WAYS:
        text += [f"\tif (y_{w} !== want) begin",
                 "\t\tbad = bad + 1;",
                 f"\t\t$display(\"MISMATCH {w} case %0d step %0d got %b want %b\", k, step, y_{w}, want);",
                 "\tend"]
    text += ["end", "endtask",
             "initial begin", "\tbad = 0;", '\t$readmemb("cases.mem", mem);',
             f"\tfor (k = 0; k < {len(cases)}; k = k + 1) begin",
             f"\t\tdrive(mem[k][{3 * n + 2}:{2 * n + 3}]); #1 check(mem[k][2], 0);",
             f"\t\tdrive(mem[k][{2 * n + 2}:{n + 3}]); #1 check(mem[k][1], 1);",
             f"\t\tdrive(mem[k][{n + 2}:3]); #1 check(mem[k][0], 2);",
             "\tend",
             f'\t$display("CHECKED %0d BAD %0d", 3 * {len(WAYS)} * k, bad);',
             "end", "endmodule", ""]
    return "\n".join(text), mem


@pytest.mark.parametrize("name, st", [("TH22_1", TH22), ("TH23_1", TH23)])
def test_changes_in_one_time_step(tmp_path, name, st):
    """Every pair of vectors (u, v), v in one time step after u, from state 0 and from state 1: the
    vector of all 0 (or all 1) sets the state, u follows (its state is asserted to be 0 or 1), then v.
    Y after v is every_order's, in each of the four ways of driving (WAYS). 2 x 2^n x 2^n cases."""
    n = len(st.inputs)
    vectors = list(itertools.product((0, 1), repeat=n))
    cases = []
    for start in (0, 1):
        reset = (start,) * n
        assert {st.next(dict(zip(st.inputs, reset)), s) for s in (0, 1)} == {start}
        for u in vectors:
            at_u = every_order(st, start, reset, u)
            assert at_u in ("0", "1"), (start, u)
            for v in vectors:
                cases.append((reset, u, v, str(start), at_u, every_order(st, int(at_u), u, v)))
    assert len(cases) == 2 * 4 ** n
    bench, mem = bench_one_step(name, st, cases)
    out = simulate(tmp_path, make_cell(name, st), bench, files=[("cases.mem", mem)])
    assert out.splitlines()[-1] == f"CHECKED {3 * len(WAYS) * len(cases)} BAD 0", out


def test_th22_opposite_changes_give_x(tmp_path):
    """TH22 A B 01 -> 10 and 10 -> 01 in one time step, from state 0 and from 1: one order passes 11 and
    sets, the other passes 00 and resets; the model gives x in every way. The UDP-only model of the
    earlier writer gave 01 -> 10 from 0 as 1 forward (A first: 01 -> 11 sets, 10 holds) and 0 reverse."""
    cases = []
    for start, u, v in ((0, (0, 1), (1, 0)), (0, (1, 0), (0, 1)), (1, (0, 1), (1, 0)), (1, (1, 0), (0, 1))):
        assert every_order(TH22, start, u, v) == "x"
        cases.append(((start,) * 2, u, v, str(start), str(start), "x"))
    bench, mem = bench_one_step("TH22_1", TH22, cases)
    out = simulate(tmp_path, make_cell(), bench, files=[("cases.mem", mem)])
    assert out.splitlines()[-1] == f"CHECKED {3 * len(WAYS) * 4} BAD 0", out


def test_every_order_reference():
    """The test's own reference: one change is the statetable's row; orders that agree give their state;
    the two orders of TH22 01 -> 10 differ."""
    assert every_order(TH22, 0, (0, 1), (1, 1)) == "1" and every_order(TH22, 1, (0, 1), (0, 0)) == "0"
    assert every_order(TH22, 1, (1, 1), (1, 1)) == "1"
    assert every_order(TH22, 0, (0, 0), (1, 1)) == "1" and every_order(TH22, 1, (1, 1), (0, 0)) == "0"
    assert every_order(TH22, 0, (0, 1), (1, 0)) == every_order(TH22, 1, (1, 0), (0, 1)) == "x"
    assert every_order(TH23, 0, (1, 0, 0), (0, 1, 1)) == "1"      # 011 is H whatever passes before
    with pytest.raises(ValueError):
        every_order(TH22, 0, (0, 1), (1,))                            # a vector one input short


def test_delays_at_entry(tmp_path):
    """Y's edges after A's, to the ps: rise 0.123 ns, fall 0.0456 ns written as 0.046."""
    bench = """`timescale 1ps/1ps
module tb;
reg A, B;
wire Y;
TH22_1 dut (Y, A, B);
always @(Y) $display("%0d %b", $time, Y);
initial begin
	A = 0; B = 0;
	#5000 B = 1;
	#5000 A = 1;
	#10000 B = 0;
	#10000 A = 0;
	#10000 $finish;
end
endmodule
"""
    out = simulate(tmp_path, make_cell(), bench, specify=True)
    events = [tuple(line.split()) for line in out.splitlines() if not line.startswith("tb.v")]
    assert events[1:] == [("10123", "1"), ("30046", "0")], out


def test_header_ports_and_form():
    text = write_verilog(make_cell())
    head = "\n".join(text.splitlines()[:5])
    assert head.startswith("// TH22_1: Verilog model. Generated by clockless_bridge.characterise")
    for part in ("src/clockless_bridge/characterise/verilog.py", "lib/clockless_bridge_tt_1p20V_3p30V_27C.lib",
                 "do not edit", "`make characterise`", "`make views`", f"entry {ENTRY}", "input slew 96.6 ps",
                 "load 23.4 fF"):
        assert part in head, part
    assert text == write_verilog(make_cell())
    assert "`timescale 1ns/1ps" in text and "`celldefine" in text and text.endswith("`endcelldefine\n")
    assert "function TH22_1_settle;" in text and "\tassign Y = IQ;" in text
    assert not re.search(r"^\s*(initial|primitive)\b", text, re.M)
    assert "(posedge A => (Y +: A)) = (0.123, 0.046);" in text
    assert "(negedge B => (Y +: B)) = (0.123, 0.046);" in text
    assert module_ports(text) == ("Y", "A", "B")


def test_combinational(tmp_path):
    cell = make_cell("AO21", st=None, function="(A&B) | !C", inputs=("A", "B", "C"))
    text = write_verilog(cell)
    assert "\tassign Y = (A & B) | ~C;" in text
    vectors = ["".join(v) for v in itertools.product("01", repeat=3)]
    got = run_scenarios(tmp_path, cell, [vectors])
    assert got == [[str(int((v[0] == v[1] == "1") or v[2] == "0")) for v in vectors]]


@pytest.mark.parametrize("kwargs", [
    {"arcs": ()},
    {"arcs": (arc("A", rise_table=SmallTable()), arc("B"))},
    {"arcs": (arc("A"), arc("B", fall=0.0))},
    {"arcs": (arc("A", rise=-0.01), arc("B"))},
    {"arcs": (arc("A"), arc("B", fall=0.0004))},          # 0.000 at 1 ps
])
def test_refuses_arcs(kwargs):
    if not kwargs["arcs"]:
        kwargs = {"st": None, "function": "1", "inputs": ()}  # Cell wants one arc per input: no inputs
    with pytest.raises(VerilogError):
        write_verilog(make_cell(**kwargs))


def wide(n):
    names = [f"I{k}" for k in range(n)]
    return StateTable(tuple(names), "IQ", tuple(("".join(v), "H" if set(v) == {"H"} else "L" if set(v) == {"L"}
                                                 else "N") for v in itertools.product("LH", repeat=n)))


@pytest.mark.parametrize("name, st", [
    ("TH_WIDE", wide(MAX_INPUTS + 1)),                                   # one input past the bound
    ("TH22_Y", StateTable(("A", "B"), "Y", TH22.rows)),                  # the node is the output
    ("TH22_U", StateTable(("A", "u"), "IQ", TH22.rows)),                 # an input named as the model's u
    ("TH22_Q", StateTable(("A", "B"), "q0", TH22.rows)),                 # the node named as the model's q0
])
def test_refuses_statetable(name, st):
    with pytest.raises(VerilogError):
        write_verilog(make_cell(name, st))


@pytest.mark.parametrize("function", ["A + B", "A ^ B", "A'", "A & D", "A & & B", "(A & B", "A B", "1"])
def test_refuses_function(function):
    with pytest.raises(VerilogError):
        write_verilog(make_cell("F", st=None, function=function, inputs=("A", "B")))


@pytest.mark.parametrize("specify", [False, True])
@pytest.mark.parametrize("name", ["TH22_1", "TH23_1", "TH34W2_1", "TH22R_1"])
def test_committed_models_take_changes_together(tmp_path, name, specify):
    """The committed models cells/CELL/CELL.v of TH22_1, TH23_1, TH34W2_1 and TH22R_1 (written by `make characterise`, copied
    by `make views`) against every_order over the cell's own statetable (characterise.logic.CELLS): every
    pair of vectors from state 0 and 1, each driven the four ways of WAYS, 1 ns apart; with the specify
    delays (-gspecify, at most 0.37 ns here: TH34W2_1's D fall) and without."""
    from clockless_bridge.characterise.logic import CELLS
    from clockless_bridge.template import ROOT

    st = CELLS[name].statetable
    n = len(st.inputs)
    vectors = list(itertools.product((0, 1), repeat=n))
    cases = []
    for start in (0, 1):
        reset = (start,) * n
        for u in vectors:
            at_u = every_order(st, start, reset, u)
            for v in vectors:
                cases.append((reset, u, v, str(start), at_u, every_order(st, int(at_u), u, v)))
    bench, mem = bench_one_step(name, st, cases)
    out = icarus(tmp_path, ROOT / "cells" / name / f"{name}.v", bench, specify, files=[("cases.mem", mem)])
    assert out.splitlines()[-1] == f"CHECKED {3 * len(WAYS) * len(cases)} BAD 0", out[-2000:]
