"""Characterisation results"""

# Shared by the Liberty writer and reader and the Verilog writer, in the kit's Liberty units
# (sg13g2_stdcell_typ_1p20V_25C): time ns, capacitance pF, energy pJ (pF x V^2), leakage pW, area um2.
# Thresholds: delays at 50 % of VDD, slews 20 to 80 % of VDD.

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field


class ModelError(Exception):
    """A cell's description or a table is inconsistent."""


@dataclass(frozen=True)
class Table:
    """A table over input transition (index_1, ns, 20-80 %) and output load (index_2, pF).
    values[i][j] belongs to slews_ns[i] and loads_pf[j]; unit ns for delays and slews, pJ for energies."""
    slews_ns: tuple[float, ...]
    loads_pf: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def __post_init__(self) -> None:
        for name, idx in (("index_1", self.slews_ns), ("index_2", self.loads_pf)):
            if not 5 <= len(idx) <= 7:
                raise ModelError(f"{name} has {len(idx)} points; the grid is 5 to 7 points a side")
            if any(b <= a for a, b in zip(idx, idx[1:])):
                raise ModelError(f"{name} {idx} does not increase")
            if not all(math.isfinite(x) for x in idx):
                raise ModelError(f"{name} {idx} holds a value that is not finite")
            if idx[0] <= 0:
                raise ModelError(f"{name} {idx} starts at zero or below")
        if len(self.values) != len(self.slews_ns) or any(len(r) != len(self.loads_pf) for r in self.values):
            raise ModelError(f"values are {len(self.values)} rows of {[len(r) for r in self.values]}; "
                             f"the indexes are {len(self.slews_ns)} x {len(self.loads_pf)}")
        if not all(math.isfinite(v) for r in self.values for v in r):
            raise ModelError("a table value is not finite")

    def at(self, i: int, j: int) -> float:
        return self.values[i][j]


# The side state of each entry of an arc's tables, [i][j] as Table.values: the slowest side state at that
# entry, whose delay, slew and energy the entry holds (e.g. 'A=0 B=1 Y=0').
Sides = tuple[tuple[str, ...], ...]


def uniform_sides(side: str, rows: int, cols: int) -> Sides:
    """The same side state at every entry of a rows x cols table."""
    return tuple((side,) * cols for _ in range(rows))


@dataclass(frozen=True)
class Arc:
    """A combinational-style timing group of the output, related to one input pin.
    cell_rise/rise_transition/rise_power belong to the output rising, the fall tables to the output
    falling. side_rise and side_fall give the side state of each entry of them (a comment in Liberty), or
    are empty where it is not known."""
    related_pin: str
    sense: str                      # positive_unate, negative_unate or non_unate
    cell_rise: Table
    rise_transition: Table
    cell_fall: Table
    fall_transition: Table
    rise_power: Table               # pJ: energy from the supplies less leakage and the load's C V^2
    fall_power: Table
    side_rise: Sides = ()
    side_fall: Sides = ()

    def __post_init__(self) -> None:
        if self.sense not in ("positive_unate", "negative_unate", "non_unate"):
            raise ModelError(f"arc {self.related_pin}: unknown timing sense {self.sense!r}")
        shape = (len(self.cell_rise.slews_ns), len(self.cell_rise.loads_pf))
        for name, sides in (("side_rise", self.side_rise), ("side_fall", self.side_fall)):
            if sides and (len(sides), *{len(r) for r in sides}) != shape:
                raise ModelError(f"arc {self.related_pin}: {name} is {len(sides)} rows of "
                                 f"{sorted({len(r) for r in sides})}, the tables {shape[0]} x {shape[1]}")


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance_pf: float           # mean of rise and fall
    rise_capacitance_pf: float
    fall_capacitance_pf: float


@dataclass(frozen=True)
class Leakage:
    """Leakage power in one state. `when` is a Liberty boolean over the cell's pins, e.g. '!A&B&Y'."""
    when: str
    value_pw: float


@dataclass(frozen=True)
class StateTable:
    """A hysteresis gate's next state. rows: (levels of `inputs` as a string of L/H, next state H, L or N
    for 'no change'), one row per input vector, in binary order of the inputs (first input most
    significant). The output pin follows the internal node `node`."""
    inputs: tuple[str, ...]
    node: str
    rows: tuple[tuple[str, str], ...]

    def __post_init__(self) -> None:
        want = ["".join(v) for v in itertools.product("LH", repeat=len(self.inputs))]
        got = [r[0] for r in self.rows]
        if got != want:
            raise ModelError(f"statetable rows {got} are not every vector of {self.inputs} in binary order")
        bad = [r for r in self.rows if r[1] not in ("H", "L", "N")]
        if bad:
            raise ModelError(f"statetable rows {bad}: next state must be H, L or N")

    def next(self, levels: dict[str, int], state: int) -> int:
        """Next state for input levels (0/1 per input) from `state` (0/1)."""
        key = "".join("H" if levels[p] else "L" for p in self.inputs)
        for vec, nxt in self.rows:
            if vec == key:
                return state if nxt == "N" else int(nxt == "H")
        raise ModelError(f"no statetable row for {key}")


# Power pins a cell may have (architecture section 2): VDD, the 1.2 V core, and VDDH, the 3.3 V supply of the
# shifters' output side; VSS is the ground of both.
SUPPLY_PINS = ("VDD", "VDDH")


@dataclass(frozen=True)
class Output:
    """An output pin of a combinational cell with more than one output: its function (Liberty syntax with
    & | !) and its arcs, one from each input that can switch it."""
    name: str
    arcs: tuple[Arc, ...]
    function: str | None


@dataclass(frozen=True)
class Cell:
    """One cell at one corner. Exactly one of `function` (a combinational output, Liberty syntax with
    & | !) and `statetable` (the output is its node) is given. `output`, `arcs` and `function` belong to the
    first output; `others` holds the further outputs of a combinational cell (ISO_NULL_1's Y_F), each with
    its own function and arcs. Each output has at most one arc from an input, and every input has an arc to
    some output (one output: an arc from every input; the writers refuse an output with none)."""
    name: str
    area_um2: float
    inputs: tuple[InputPin, ...]
    output: str
    arcs: tuple[Arc, ...]
    leakage: tuple[Leakage, ...]
    function: str | None = None
    statetable: StateTable | None = None
    others: tuple[Output, ...] = ()
    # The power pin every output swings to (Liberty: the outputs' related_power_pin): VDD, or VDDH for a level
    # shifter; inputs are at VDD. The cell's pg_pins are VDD, VSS and this one.
    output_supply: str = "VDD"

    def __post_init__(self) -> None:
        if self.output_supply not in SUPPLY_PINS:
            raise ModelError(f"{self.name}: output supply {self.output_supply!r}, not one of {', '.join(SUPPLY_PINS)}")
        if (self.function is None) == (self.statetable is None):
            raise ModelError(f"{self.name}: give exactly one of function and statetable")
        if self.statetable is not None and self.others:
            raise ModelError(f"{self.name}: a statetable cell has one output")
        if any(not o.function for o in self.others):
            raise ModelError(f"{self.name}: an output of {[o.name for o in self.others]} has no function")
        names = [p.name for p in self.inputs]
        if self.statetable is not None and tuple(names) != self.statetable.inputs:
            raise ModelError(f"{self.name}: inputs {names} differ from the statetable's {self.statetable.inputs}")
        outs = [o.name for o in self.outputs]
        if len(set(outs)) != len(outs):
            raise ModelError(f"{self.name}: outputs {outs} repeat")
        for o in self.outputs:
            related = [a.related_pin for a in o.arcs]
            if len(set(related)) != len(related) or not set(related) <= set(names):
                raise ModelError(f"{self.name}: arcs of {o.name} from {related}, inputs {names}: at most one arc "
                                 f"per input")
        covered = {a.related_pin for a in self.all_arcs}
        if covered != set(names):
            raise ModelError(f"{self.name}: inputs {sorted(set(names) - covered)} have no arc")
        if not self.leakage:
            raise ModelError(f"{self.name}: no leakage state")
        whens = [l.when for l in self.leakage]
        if len(set(whens)) != len(whens):
            raise ModelError(f"{self.name}: a leakage state is listed twice: {whens}")

    @property
    def outputs(self) -> tuple[Output, ...]:
        """Every output, the first one first (its function is None in a statetable cell)."""
        return (Output(self.output, self.arcs, self.function), *self.others)

    @property
    def pg_pins(self) -> tuple[str, ...]:
        """Power and ground pins: VDD, VDDH where the outputs swing to it, VSS."""
        return ("VDD", "VSS") if self.output_supply == "VDD" else ("VDD", self.output_supply, "VSS")

    @property
    def all_arcs(self) -> tuple[Arc, ...]:
        return tuple(a for o in self.outputs for a in o.arcs)

    @property
    def cell_leakage_pw(self) -> float:
        """Mean over the listed states, as the kit's cell_leakage_power is (sg13g2_and2_1: 137.61 pW,
        the mean of its four states)."""
        return sum(l.value_pw for l in self.leakage) / len(self.leakage)


@dataclass(frozen=True)
class Corner:
    """A characterisation corner: the kit's MOS sections, temperature and supplies."""
    name: str                       # tt, ss
    process: str                    # tt, ss (the section mos_<process> of cornerMOSlv.lib and cornerMOShv.lib)
    temp_c: float
    vdd: float
    vddh: float

    @property
    def library_name(self) -> str:
        """clockless_bridge_tt_1p20V_3p30V_27C: process, VDD, VDDH, temperature, as the kit names its libs."""
        def volts(v: float) -> str:
            return f"{v:.2f}".replace(".", "p") + "V"
        t = f"{self.temp_c:g}".replace("-", "m") + "C"
        return f"clockless_bridge_{self.process}_{volts(self.vdd)}_{volts(self.vddh)}_{t}"


CORNERS = {
    "tt": Corner("tt", "tt", 27.0, 1.20, 3.30),
    "ss": Corner("ss", "ss", 125.0, 1.08, 3.00),
}


@dataclass(frozen=True)
class Library:
    corner: Corner
    cells: tuple[Cell, ...] = field(default_factory=tuple)

    @property
    def name(self) -> str:
        return self.corner.library_name
