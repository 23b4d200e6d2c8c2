"""Verilog model of a cell (cells/CELL/CELL.v), written from the cell as characterised at the typical corner.

Form of the kit's sg13g2_stdcell.v (module sg13g2_and2_1): `celldefine, output port first, then the inputs
in the cell's order, no supply ports, one edge-sensitive path per input edge in a specify block (with the
arc's polarity, +: or -:, where the kit writes none).
`timescale 1ns/1ps: the kit has 1ns/10ps; 1 ps is the precision of the delays here, written to 3 decimals
in ns.

A statetable cell is a sequential UDP CELL_udp, exact over 0/1/x: each combination of the inputs and the
current state over {0, 1, x} whose x values all resolve, through StateTable.next, to one next state is a
row; the others are left out and give x. No initial statement: the model starts at x, as a powered-up
C-element does. A combinational cell is an `assign` of its Liberty function (& | ! to & | ~).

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
MAX_UDP_INPUTS = 9                # this writer's bound (the widest planned gate, TH34W2 with RESET_B, has 5);
                                  # the UDP input limits of tools other than Icarus 13 were not looked up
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
    for arc in cell.arcs:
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


def _function(cell: Cell) -> str:
    """The Liberty function (input pins, & | ! and parentheses) as a Verilog expression. It is parsed by
    logic.evaluate, the same reader the characteriser's benches use."""
    pins = [p.name for p in cell.inputs]
    text = cell.function or ""
    try:
        tokens = tokenize(text)
        evaluate(text, {p: 0 for p in pins})        # parses the whole expression; refuses names not pins
    except ModelError as e:
        raise VerilogError(f"{cell.name}: function {text!r}: {e}") from e
    # ! & | bind as ~ & | do in Verilog: the tokens translate one for one.
    out = {"!": "~", "&": " & ", "|": " | "}
    return "".join(out.get(tok, tok) for tok in tokens)


def udp_rows(st: StateTable) -> list[tuple[str, str, str]]:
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
        raise VerilogError(f"statetable of {st.inputs}: {len(rows)} UDP rows, more than 3^{n + 1}")
    return rows


def _udp(cell: Cell, name: str) -> list[str]:
    st = cell.statetable
    assert st is not None
    node = _ident(st.node, "statetable node")
    if node in st.inputs:
        raise VerilogError(f"{cell.name}: statetable node {node} is also an input")
    if len(st.inputs) > MAX_UDP_INPUTS:
        raise VerilogError(f"{cell.name}: {len(st.inputs)} inputs; this writer takes {MAX_UDP_INPUTS} at most")
    ins = ", ".join(st.inputs)
    guard = f"_udp_def_{name}_"
    lines = [f"`ifdef {guard}", "`else", f"`define {guard}",
             f"primitive {name} ({node}, {ins});", f"\toutput {node};", f"\treg {node};", f"\tinput {ins};", "",
             "\t// no initial statement: the node starts at x",
             "\ttable", f"\t//\t{' '.join(st.inputs)} : {node} : {node}+"]
    lines += [f"\t\t{' '.join(levels)} : {state} : {nxt};" for levels, state, nxt in udp_rows(st)]
    lines += ["\tendtable", "endprimitive", "`endif", ""]
    return lines


def write_verilog(cell: Cell) -> str:
    """The whole text of cells/CELL/CELL.v for `cell`, as characterised at the typical corner (tt)."""
    name = _ident(cell.name, "cell name")
    out = _ident(cell.output, "output")
    ins = [_ident(p.name, "input") for p in cell.inputs]
    if out in ins:
        raise VerilogError(f"{name}: output {out} is also an input")
    if not cell.arcs:
        raise VerilogError(f"{name}: no timing arcs")
    slew_ns, load_pf = _delay_grid(cell)
    lib = CORNERS["tt"].library_name
    lines = [
        f"// {name}: Verilog model. Generated by clockless_bridge.characterise",
        f"// (src/clockless_bridge/characterise/verilog.py) from the typical Liberty (lib/{lib}.lib);",
        "// do not edit: `make characterise` rebuilds it and `make views` copies it.",
        f"// Delays: cell_rise and cell_fall at table entry {ENTRY} (index_1, index_2),",
        f"// input slew {slew_ns * 1e3:g} ps (20-80 %) and load {load_pf * 1e3:g} fF; ns, 50 % to 50 % of VDD.",
        "",
        "`timescale 1ns/1ps",
        "",
    ]
    if cell.statetable is not None:
        udp = f"{name}_udp"
        lines += _udp(cell, udp)
        body = [f"\t// Function: statetable of {cell.statetable.node}; {out} follows it",
                f"\t{udp} i0 ({out}, {', '.join(ins)});"]
    else:
        body = ["\t// Function", f"\tassign {out} = {_function(cell)};"]
    order = {p: k for k, p in enumerate(ins)}
    specify = []
    for arc in sorted(cell.arcs, key=lambda a: order.get(a.related_pin, len(order))):
        pin = arc.related_pin
        if pin not in order:
            raise VerilogError(f"{name}: arc from {pin}, which is not an input")
        rise = _delay(cell, pin, "cell_rise", arc.cell_rise.at(*ENTRY))
        fall = _delay(cell, pin, "cell_fall", arc.cell_fall.at(*ENTRY))
        for edge in ("posedge", "negedge"):
            specify.append(f"\t\t({edge} {pin} => ({out}{POLARITY[arc.sense]} {pin})) = ({rise}, {fall});")
    lines += [
        "`celldefine",
        f"module {name} ({out}, {', '.join(ins)});",
        "",
        f"\toutput {out};",
        f"\tinput {', '.join(ins)};",
        "",
        *body,
        "",
        "\t// Timing: (rise, fall) of the output, ns",
        "\tspecify",
        *specify,
        "\tendspecify",
        "",
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"

