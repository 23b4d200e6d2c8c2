"""Cell functions, states and arcs of the characteriser"""

# A cell is either a hysteresis gate (a statetable: Set, Reset, otherwise hold) or a combinational cell of
# the kit, characterised by the same benches for comparison. From its function follow its stable states,
# the side states of each arc, and the input sequence that brings a copy of it into a state from power-up.

from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass

from clockless_bridge.characterise.model import SUPPLY_PINS, ModelError, StateTable

Vector = tuple[int, ...]          # one level per input, in the cell's input order


@dataclass(frozen=True)
class CellSpec:
    """A cell's inputs and what its output does. `output` and `function` (or `statetable`) are the first
    output's; `others` lists a combinational cell's further outputs as (name, function). `legal`, a Liberty
    boolean over the inputs, bounds the vectors the cell is used with (a dual-rail pair never 11): no
    state, edge or sequence of the benches leaves it, and signoff's [[cell]] legal holds the same."""
    name: str
    inputs: tuple[str, ...]
    output: str
    statetable: StateTable | None = None
    function: str | None = None     # Liberty syntax, combinational cells only
    why: str = ""
    others: tuple[tuple[str, str], ...] = ()
    legal: str | None = None
    # Inner nodes that hold a statetable cell's state where its output does not feed back (a kit latch):
    # (net of the extracted netlist, 1 where it equals the output, 0 where it is the complement). A leakage
    # copy sets them with the output by .ic (decks.meas_lines).
    state_nodes: tuple[tuple[str, int], ...] = ()
    # The supply pin that every output swings to: VDD, or VDDH for a level shifter (its inputs stay at VDD).
    # The decks feed it from the corner's level of that name and measure the outputs against it.
    output_supply: str = "VDD"

    def __post_init__(self) -> None:
        if self.statetable is not None and self.others:
            raise ModelError(f"{self.name}: a statetable cell has one output")
        if self.output_supply not in SUPPLY_PINS:
            raise ModelError(f"{self.name}: output supply {self.output_supply!r}, not one of {', '.join(SUPPLY_PINS)}")
        every = itertools.product((0, 1), repeat=len(self.inputs))
        if self.legal is not None and not any(self.is_legal(v) for v in every):
            raise ModelError(f"{self.name}: legal {self.legal!r} allows no input vector")

    def next(self, vec: Vector, state: int) -> int:
        """The output once settled, for input vector `vec` from output `state`."""
        levels = dict(zip(self.inputs, vec))
        if self.statetable is not None:
            return self.statetable.next(levels, state)
        return evaluate(self.function or "", levels)

    def is_legal(self, vec: Vector) -> bool:
        return self.legal is None or bool(evaluate(self.legal, dict(zip(self.inputs, vec))))

    @property
    def sequential(self) -> bool:
        return self.statetable is not None

    @property
    def outputs(self) -> tuple[str, ...]:
        return (self.output, *(name for name, _ in self.others))

    def view(self, out: str) -> "CellSpec":
        """The cell seen from output `out`: that output first (output, function), the others after it."""
        if out == self.output:
            return self
        fns = {self.output: self.function or "", **dict(self.others)}
        if out not in fns:
            raise ModelError(f"{self.name}: no output {out}")
        rest = tuple((o, fns[o]) for o in self.outputs if o != out)
        return CellSpec(self.name, self.inputs, out, function=fns[out], why=self.why, others=rest,
                        legal=self.legal, output_supply=self.output_supply)

    @property
    def supplies(self) -> tuple[str, ...]:
        """The cell's power pins: VDD, and the outputs' own supply where it is another."""
        return ("VDD",) if self.output_supply == "VDD" else ("VDD", self.output_supply)


def threshold_gate(name: str, inputs: tuple[str, ...], weights: tuple[int, ...], threshold: int,
                   why: str, reset_b: str | None = None) -> CellSpec:
    """TH_mn / TH_mnW_w: Set when the weighted sum of the inputs reaches `threshold`, Reset when every input
    is 0, otherwise hold (thesis section 2.2.3). With `reset_b`, a last input that forces 0 while it is 0
    (architecture section 2: TH22R_1)."""
    if len(weights) != len(inputs) or threshold < 1 or threshold > sum(weights):
        raise ModelError(f"{name}: weights {weights} and threshold {threshold} for inputs {inputs}")
    pins = inputs + ((reset_b,) if reset_b else ())
    rows = []
    for vec in itertools.product((0, 1), repeat=len(pins)):
        data = vec[:len(inputs)]
        s = sum(w * v for w, v in zip(weights, data))
        nxt = "H" if s >= threshold else ("L" if not any(data) else "N")
        if reset_b and not vec[-1]:
            nxt = "L"
        rows.append(("".join("H" if v else "L" for v in vec), nxt))
    return CellSpec(name, pins, "Y", StateTable(pins, "IQ", tuple(rows)), why=why)


def evaluate(expr: str, levels: dict[str, int]) -> int:
    """A Liberty boolean over & | ! and parentheses (the subset the writers use)."""
    tokens = tokenize(expr)
    pos = 0

    def peek() -> str | None:
        return tokens[pos] if pos < len(tokens) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def orexpr() -> int:
        v = andexpr()
        while peek() == "|":
            take()
            v = andexpr() | v
        return v

    def andexpr() -> int:
        v = unary()
        while peek() == "&":
            take()
            v = unary() & v
        return v

    def unary() -> int:
        t = peek()
        if t == "!":
            take()
            return 1 - unary()
        if t == "(":
            take()
            v = orexpr()
            if peek() != ")":
                raise ModelError(f"{expr!r}: ')' expected")
            take()
            return v
        if t is None or t in "&|)":
            raise ModelError(f"{expr!r}: a pin expected at token {pos}")
        take()
        if t not in levels:
            raise ModelError(f"{expr!r}: {t} is not a pin")
        return levels[t]

    v = orexpr()
    if pos != len(tokens):
        raise ModelError(f"{expr!r}: unexpected {tokens[pos]!r}")
    return v


def tokenize(expr: str) -> list[str]:
    out, name = [], ""
    for ch in expr:
        if ch.isalnum() or ch == "_":
            name += ch
            continue
        if name:
            out.append(name)
            name = ""
        if ch in "&|!()":
            out.append(ch)
        elif not ch.isspace():
            raise ModelError(f"{expr!r}: unexpected character {ch!r}")
    if name:
        out.append(name)
    return out


# The cells of the library, and the kit cells characterised beside them.
CELLS = {
    "TH22_1": threshold_gate("TH22_1", ("A", "B"), (1, 1), 2, "C-element, thesis Table 7 row 2"),
    "TH23_1": threshold_gate("TH23_1", ("A", "B", "C"), (1, 1, 1), 2,
                             "carry gate of the full adder, thesis Table 7 row 4"),
    "TH34W2_1": threshold_gate("TH34W2_1", ("A", "B", "C", "D"), (2, 1, 1, 1), 3,
                               "sum gate of the full adder, thesis Table 7 row 13; A carries weight 2"),
    "TH22R_1": threshold_gate("TH22R_1", ("A", "B"), (1, 1), 2,
                              "register gate that resets to NULL: TH22, Y = 0 while RESET_B = 0 (architecture "
                              "section 2)", reset_b="RESET_B"),
    "ISO_NULL_1": CellSpec("ISO_NULL_1", ("A_T", "A_F", "ISO"), "Y_T", function="(A_T&!ISO)",
                           others=(("Y_F", "(A_F&!ISO)"),), legal="!(A_T&A_F)",
                           why="dual-rail NULL clamp (architecture section 2); a pair is never 11"),
    # Each rail shifted on its own, so every input vector is used (NULL 00 passes as 00; 11 as 11).
    "LSUP_DR_1": CellSpec("LSUP_DR_1", ("A_T", "A_F"), "Y_T", function="A_T", others=(("Y_F", "A_F"),),
                          output_supply="VDDH",
                          why="dual-rail up-shifter from VDD to VDDH, one shifter a rail (architecture sections 2 "
                              "and 3)"),
}
# sg13g2_dlhrq_1: a latch, transparent while GATE = 1, Q = 0 while RESET_B = 0 (the kit's Liberty: latch
# with enable GATE, data_in D, clear !RESET_B); here as a statetable over (D, GATE, RESET_B).
DLHRQ = StateTable(("D", "GATE", "RESET_B"), "IQ", tuple(
    ("".join("H" if v else "L" for v in (d, g, r)), "L" if not r else ("N" if not g else ("H" if d else "L")))
    for d, g, r in itertools.product((0, 1), repeat=3)))
KIT_CELLS = {
    "sg13g2_and2_1": CellSpec("sg13g2_and2_1", ("A", "B"), "X", function="(A&B)",
                              why="nearest kit cell of TH22_1 (spec/cells.md)"),
    # The kit's Liberty writes ((A1*A2)+B1) and !((A1*A2)+(B1*B2)+C1); the same in & | ! here.
    "sg13g2_a21o_1": CellSpec("sg13g2_a21o_1", ("A1", "A2", "B1"), "X", function="((A1&A2)|B1)",
                              why="nearest kit cell of TH23_1 (spec/cells.md)"),
    "sg13g2_a221oi_1": CellSpec("sg13g2_a221oi_1", ("A1", "A2", "B1", "B2", "C1"), "Y",
                                function="!((A1&A2)|(B1&B2)|C1)",
                                why="nearest kit cell of TH34W2_1 (spec/cells.md)"),
    # Q = qint & RESET_B through qint_b (the kit's CDL: MN7/MN8/MP7/MP8 and the inverter MN9/MP9); Q does
    # not feed back, so a leakage copy sets qint and qint_b with it.
    "sg13g2_dlhrq_1": CellSpec("sg13g2_dlhrq_1", ("D", "GATE", "RESET_B"), "Q", DLHRQ,
                               why="nearest kit cell of TH22R_1 (spec/cells.md)",
                               state_nodes=(("qint", 1), ("qint_b", 0))),
}


def spec(name: str) -> CellSpec:
    if name in CELLS:
        return CELLS[name]
    if name in KIT_CELLS:
        return KIT_CELLS[name]
    raise ModelError(f"no cell {name!r}: the characteriser knows {', '.join([*CELLS, *KIT_CELLS])}")


# ---------------------------------------------------------------------------------------------------------
# States, sequences and arcs.

def vectors(c: CellSpec) -> list[Vector]:
    """Every input vector, in binary order (first input most significant)."""
    return list(itertools.product((0, 1), repeat=len(c.inputs)))


def legal_vectors(c: CellSpec) -> list[Vector]:
    return [v for v in vectors(c) if c.is_legal(v)]


def stable_states(c: CellSpec) -> list[tuple[Vector, int]]:
    """Every (input vector, output) the cell can rest in: next(vec, y) == y, over the legal vectors."""
    return [(v, y) for v in legal_vectors(c) for y in (0, 1) if c.next(v, y) == y]


def forced(c: CellSpec, vec: Vector) -> int | None:
    """The output that `vec` gives whatever the state was, or None where the cell holds."""
    a, b = c.next(vec, 0), c.next(vec, 1)
    return a if a == b else None


def sequence_to(c: CellSpec, vec: Vector, y: int) -> list[Vector]:
    """The shortest list of input vectors, one input changing at a time, from a vector that forces the output
    (the DC operating point at time 0 is then unique) to `vec` with the output at `y`. Ties: the first found
    in order of forced vectors (binary order) and of inputs. ModelError when the state cannot be reached."""
    if c.next(vec, y) != y:
        raise ModelError(f"{c.name}: {fmt_state(c, vec, y)} is not a stable state")
    starts = [(v, forced(c, v)) for v in legal_vectors(c) if forced(c, v) is not None]
    prev: dict[tuple[Vector, int], tuple[Vector, int] | None] = {}
    queue: deque[tuple[Vector, int]] = deque()
    for s in starts:
        if s not in prev:
            prev[s] = None
            queue.append(s)
    while queue:
        cur = queue.popleft()
        if cur == (vec, y):
            path = []
            node: tuple[Vector, int] | None = cur
            while node is not None:
                path.append(node[0])
                node = prev[node]
            return path[::-1]
        v, s = cur
        for k in range(len(v)):
            nv = v[:k] + (1 - v[k],) + v[k + 1:]
            if not c.is_legal(nv):
                continue
            nxt = (nv, c.next(nv, s))
            if nxt not in prev:
                prev[nxt] = cur
                queue.append(nxt)
    raise ModelError(f"{c.name}: {fmt_state(c, vec, y)} cannot be reached from a forced vector")


@dataclass(frozen=True)
class Candidate:
    """One way an input edge switches the output: the pin moves from vec0 to vec1, the output from y0."""
    pin: str
    in_edge: str          # rise or fall
    vec0: Vector
    y0: int

    def out_edge(self) -> str:
        return "fall" if self.y0 else "rise"

    def vec1(self, c: CellSpec) -> Vector:
        k = c.inputs.index(self.pin)
        return self.vec0[:k] + (int(self.in_edge == "rise"),) + self.vec0[k + 1:]

    def side(self, c: CellSpec) -> str:
        """The side state as signoff prints it and Liberty's comment holds: 'A=0 B=1 Y=0' (before the edge)."""
        return fmt_state(c, self.vec0, self.y0)


def fmt_state(c: CellSpec, vec: Vector, y: int) -> str:
    return " ".join(f"{p}={v}" for p, v in zip(c.inputs, vec)) + f" {c.output}={y}"


def candidates(c: CellSpec, pin: str) -> dict[str, list[Candidate]]:
    """For each output edge (rise, fall), the candidates of input `pin` that make it: the pin's edge takes a
    stable state (vec0, y0) to one where the output changes. For a hysteresis gate these are the pin rising
    as the last to complete Set and falling as the last to leave Hold1."""
    if pin not in c.inputs:
        raise ModelError(f"{c.name}: no input {pin}")
    k = c.inputs.index(pin)
    out: dict[str, list[Candidate]] = {"rise": [], "fall": []}
    for vec0, y0 in stable_states(c):
        edge = "rise" if vec0[k] == 0 else "fall"
        cand = Candidate(pin, edge, vec0, y0)
        if c.is_legal(cand.vec1(c)) and c.next(cand.vec1(c), y0) != y0:
            out[cand.out_edge()].append(cand)
    return out


def timing_sense(c: CellSpec, pin: str) -> str:
    cands = candidates(c, pin)
    same = {cd.in_edge == cd.out_edge() for e in ("rise", "fall") for cd in cands[e]}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    if not same:
        raise ModelError(f"{c.name}: input {pin} never switches the output")
    return "non_unate"
