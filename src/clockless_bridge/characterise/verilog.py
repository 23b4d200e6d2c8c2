"""Verilog model of a cell (cells/CELL/CELL.v), written from the cell as characterised at the typical corner.

Form of the kit's sg13g2_stdcell.v (module sg13g2_and2_1): `celldefine, output ports first, then the inputs
in the cell's order, no supply ports, one edge-sensitive path per input edge in a specify block (with the
arc's polarity, +: or -:, where the kit writes none).
`timescale 1ns/1ps: the kit has 1ns/10ps; 1 ps is the precision of the delays here, written to 3 decimals
in ns.

A statetable cell holds its node in the module (reg IQ in TH22_1) and drives the output from it. The inputs that change
in one time step (one simulation time, in whatever order and delta cycles the simulator delivers them)
change together: from the state and the inputs at the end of the last time step with a change, IQ is
the state that every order of the changed inputs gives, each vector between settling through
StateTable.next, and x where two orders differ (a race in the gate: TH22 A B 01 -> 10 from 0 gives x,
where the earlier model, a UDP, gave 1 with A delivered first and 0 with B first). One change is the statetable's row. Function CELL_next is
the statetable, exact over 0/1/x (each combination of the inputs and the state over {0, 1, x} whose x
values all resolve, through StateTable.next, to one next state is a case item; the others give x; an
input at z reads as x); function CELL_settle takes every order at once, r[m] being the state after the
changes in m over every order. No initial statement: the model starts at x, as a powered-up C-element
does. A combinational cell is an `assign` of each output's Liberty function (& | ! to & | ~).

Delays: cell_rise and cell_fall at table entry ENTRY = (index_1 1, index_2 1). On the kit's
TIMING_DELAY_7x7ds1 grid (sg13g2_stdcell_typ_1p20V_25C.lib: slews 0.0186 to 2.5074 ns, loads 0.001 to
0.3 pF), which the project's tables use, that is 0.0966 ns (96.6 ps) input slew and 0.0234 pF (23.4 fF)
load. Each file's header gives the entry with the numbers read from the cell's own tables.
"""

from __future__ import annotations

import itertools
import re

from clockless_bridge.characterise.logic import evaluate, tokenize
from clockless_bridge.characterise.model import CORNERS, Cell, ModelError, StateTable

ENTRY = (1, 1)                    # (index_1 i, index_2 j) of cell_rise and cell_fall for the specify block
MAX_INPUTS = 9                    # this writer's bound on a statetable cell (the widest planned gate, TH34W2
                                  # with RESET_B, has 5): CELL_settle holds 2^9 = 512 states at 9 inputs
IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
POLARITY = {"positive_unate": " +:", "negative_unate": " -:", "non_unate": " :"}


class VerilogError(Exception):
    """A cell that cannot be written as a Verilog model."""


def _ident(name: str, what: str) -> str:
    if not IDENT.match(name):
        raise VerilogError(f"{what} {name!r} is not a Verilog identifier")
    return name


def _delay_grid(cell: Cell) -> tuple[float, float]:
    """(slew ns, load pF) of ENTRY, the same in every cell_rise and cell_fall table of the cell."""
    i, j = ENTRY
    grid = set()
    for arc in cell.all_arcs:
        for kind in ("cell_rise", "cell_fall"):
            t = getattr(arc, kind)
            if not (len(t.slews_ns) > i and len(t.loads_pf) > j and len(t.values) > i and len(t.values[i]) > j):
                raise VerilogError(f"{cell.name}: arc {arc.related_pin} {kind} is {len(t.slews_ns)} x "
                                   f"{len(t.loads_pf)} points; entry {ENTRY} needs {i + 1} x {j + 1} at least")
            grid.add((t.slews_ns[i], t.loads_pf[j]))
    if len(grid) != 1:
        raise VerilogError(f"{cell.name}: entry {ENTRY} is (slew ns, load pF) {sorted(grid)} across the delay "
                           f"tables; the header names one")
    return grid.pop()


def _delay(cell: Cell, pin: str, kind: str, value: float) -> str:
    """ns to 3 decimals (1 ps); a delay that is not above 0 or rounds to 0.000 is an error."""
    text = f"{value:.3f}"
    if not value > 0 or float(text) <= 0:
        raise VerilogError(f"{cell.name}: arc {pin} {kind} at {ENTRY} is {value!r} ns, written {text}; "
                           f"a delay must be above 0.000 ns at 1 ps")
    return text


def _function(cell: Cell, text: str) -> str:
    """A Liberty function of the cell's inputs (& | ! and parentheses) as a Verilog expression. It is parsed
    by logic.evaluate, the same reader the characteriser's benches use."""
    pins = [p.name for p in cell.inputs]
    try:
        tokens = tokenize(text)
        evaluate(text, {p: 0 for p in pins})        # parses the whole expression; refuses names not pins
    except ModelError as e:
        raise VerilogError(f"{cell.name}: function {text!r}: {e}") from e
    # ! & | bind as ~ & | do in Verilog: the tokens translate one for one.
    out = {"!": "~", "&": " & ", "|": " | "}
    return "".join(out.get(tok, tok) for tok in tokens)


def next_rows(st: StateTable) -> list[tuple[str, str, str]]:
    """(input levels, current state, next state) over {0, 1, x}: the rows whose x values all resolve to
    one next state through st.next, every input and state combination in order."""
    n = len(st.inputs)
    rows = []
    for levels in itertools.product("01x", repeat=n):
        choices = [(0, 1) if v == "x" else (int(v),) for v in levels]
        for state in "01x":
            states = (0, 1) if state == "x" else (int(state),)
            nxt = {st.next(dict(zip(st.inputs, vec)), s) for vec in itertools.product(*choices) for s in states}
            if len(nxt) == 1:
                rows.append(("".join(levels), state, str(nxt.pop())))
    if len(rows) > 3 ** (n + 1):
        raise VerilogError(f"statetable of {st.inputs}: {len(rows)} rows, more than 3^{n + 1}")
    return rows


def _statetable(cell: Cell, out: str) -> list[str]:
    """The module's body for a statetable cell: the node, its two functions, the process that holds it."""
    st = cell.statetable
    assert st is not None
    name, n = cell.name, len(st.inputs)
    node = _ident(st.node, "statetable node")
    if node in st.inputs or node == out:
        raise VerilogError(f"{name}: statetable node {node} is also a pin")
    if n > MAX_INPUTS:
        raise VerilogError(f"{name}: {n} inputs; this writer takes {MAX_INPUTS} at most")
    fnext, fsettle = f"{name}_next", f"{name}_settle"
    taken = {node, out, *st.inputs}
    own = {"q0", "u", "v", "t", fnext, fsettle}
    if taken & own:
        raise VerilogError(f"{name}: pin or node {sorted(taken & own)} is a name the model uses")
    ins, vec = ", ".join(st.inputs), f"[{n - 1}:0]"
    items = [f"\t\t\t{n + 1}'b{levels}{state}: {fnext} = 1'b{nxt};" for levels, state, nxt in next_rows(st)]
    return [
        f"\t// Function: statetable of {node}; {out} follows it. Inputs that change in one time step change",
        f"\t// together: {node} is the state that every order of their changes gives, x where two differ.",
        f"\treg {node};  // no initial value: the node starts at x",
        f"\treg q0;  // {node} at the end of the last time step with an input change",
        f"\treg {vec} u, v;  // {' '.join(st.inputs)}: at the end of that time step, and now",
        "\trealtime t;  // that time step",
        f"\tassign {out} = {node};",
        "",
        f"\t// {node}+ from inputs w and {node} q; x where an x does not resolve to one state",
        f"\tfunction {fnext};",
        f"\t\tinput {vec} w;",
        "\t\tinput q;",
        "\t\tcase ({w, q})",
        *items,
        f"\t\t\tdefault: {fnext} = 1'bx;",
        "\t\tendcase",
        "\tendfunction",
        "",
        f"\t// {node} after the inputs go from a to b from {node} q: r[m] is the state after the changes in m",
        "\t// over every order of them, each vector between settling; x where two orders differ",
        f"\tfunction {fsettle};",
        "\t\tinput q;",
        f"\t\tinput {vec} a, b;",
        f"\t\treg {vec} d, w;",
        f"\t\treg [{2 ** n - 1}:0] r;",
        "\t\treg y;",
        "\t\tinteger m, i;",
        "\t\tbegin",
        f"\t\t\tfor (i = 0; i < {n}; i = i + 1)",
        "\t\t\t\td[i] = a[i] !== b[i];",
        "\t\t\tr[0] = q;",
        "\t\t\tfor (m = 1; m <= d; m = m + 1)",
        "\t\t\t\tif ((m & ~d) == 0) begin",
        "\t\t\t\t\tw = (a & ~m) | (b & m);",
        "\t\t\t\t\tr[m] = 1'bz;  // no order yet",
        f"\t\t\t\t\tfor (i = 0; i < {n}; i = i + 1)",
        "\t\t\t\t\t\tif (m[i]) begin  // the orders that change input i last",
        f"\t\t\t\t\t\t\ty = {fnext}(w, r[m & ~(1 << i)]);",
        "\t\t\t\t\t\t\tr[m] = (r[m] === 1'bz || r[m] === y) ? y : 1'bx;",
        "\t\t\t\t\t\tend",
        "\t\t\t\tend",
        f"\t\t\t{fsettle} = r[d];",
        "\t\tend",
        "\tendfunction",
        "",
        "\talways begin  // at time 0, then at each input change",
        "\t\tif ($realtime != t) begin  // a later time step: the last one has settled",
        "\t\t\tt = $realtime;",
        "\t\t\tu = v;",
        f"\t\t\tq0 = {node};",
        "\t\tend",
        f"\t\tv = {{{ins}}} ^ {n}'b{'0' * n};  // ^ reads z as x",
        f"\t\t{node} = {fsettle}(q0, u, v);",
        f"\t\t@({' or '.join(st.inputs)});",
        "\tend",
    ]


def write_verilog(cell: Cell) -> str:
    """The whole text of cells/CELL/CELL.v for `cell`, as characterised at the typical corner (tt)."""
    name = _ident(cell.name, "cell name")
    outs = [_ident(o.name, "output") for o in cell.outputs]
    out = outs[0]
    ins = [_ident(p.name, "input") for p in cell.inputs]
    both = sorted(set(outs) & set(ins))
    if both:
        raise VerilogError(f"{name}: output {', '.join(both)} is also an input")
    if any(not o.arcs for o in cell.outputs):
        raise VerilogError(f"{name}: an output with no timing arcs")
    slew_ns, load_pf = _delay_grid(cell)
    lib = CORNERS["tt"].library_name
    lines = [
        f"// {name}: Verilog model. Generated by clockless_bridge.characterise",
        f"// (src/clockless_bridge/characterise/verilog.py) from the typical Liberty (lib/{lib}.lib);",
        "// do not edit: `make characterise` rebuilds it and `make views` copies it.",
        f"// Delays: cell_rise and cell_fall at table entry {ENTRY} (index_1, index_2),",
        f"// input slew {slew_ns * 1e3:g} ps (20-80 %) and load {load_pf * 1e3:g} fF; ns, 50 % to 50 % of VDD"
        + ("." if cell.output_supply == "VDD" else f" at the input to 50 % of {cell.output_supply} at the output."),
        "",
        "`timescale 1ns/1ps",
        "",
    ]
    if cell.statetable is not None:
        body = _statetable(cell, out)
    else:
        body = ["\t// Function"] + [f"\tassign {o.name} = {_function(cell, o.function or '')};" for o in cell.outputs]
    order = {p: k for k, p in enumerate(ins)}
    specify = []
    for o in cell.outputs:
        for arc in sorted(o.arcs, key=lambda a: order.get(a.related_pin, len(order))):
            pin = arc.related_pin
            if pin not in order:
                raise VerilogError(f"{name}: arc from {pin}, which is not an input")
            rise = _delay(cell, pin, "cell_rise", arc.cell_rise.at(*ENTRY))
            fall = _delay(cell, pin, "cell_fall", arc.cell_fall.at(*ENTRY))
            for edge in ("posedge", "negedge"):
                specify.append(f"\t\t({edge} {pin} => ({o.name}{POLARITY[arc.sense]} {pin})) = ({rise}, {fall});")
    lines += [
        "`celldefine",
        f"module {name} ({', '.join(outs)}, {', '.join(ins)});",
        "",
        f"\toutput {', '.join(outs)};",
        f"\tinput {', '.join(ins)};",
        "",
        *body,
        "",
        f"\t// Timing: (rise, fall) of the output{'s' if len(outs) > 1 else ''}, ns",
        "\tspecify",
        *specify,
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"

