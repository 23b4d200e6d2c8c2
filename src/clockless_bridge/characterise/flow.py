"""The characteriser's runs and the tables made from them"""

from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise.logic import (Candidate, CellSpec, candidates, fmt_state, stable_states,
                                                 timing_sense)
from clockless_bridge.characterise.model import (Arc, Cell, Corner, InputPin, Leakage, ModelError, Output, Sides,
                                                 Table)
from clockless_bridge.characterise.run import Progress, Run, RunError, parse, pdk_root, run_all, write_list


class CharacteriseError(Exception):
    pass


@dataclass
class Job:
    deck: dk.Deck
    run: Run
    kinds: dict[str, str]
    weight: float = 0.0     # for the pool's order only (longest first): netlist bytes x copies x stop


def job(deck: dk.Deck, build: Path, netlist: Path, ports: tuple[str, ...]) -> Job:
    text = dk.write(deck, netlist, ports, pdk_root())
    kinds: dict[str, str] = {}
    for cp in deck.copies:
        kinds.update(dk.measures(deck, cp))
    weight = netlist.stat().st_size * len(deck.copies) * deck.tstop_ns if netlist.is_file() else 0.0
    return Job(deck, Run(build / deck.name, text), kinds, weight)


def netlist_of(cell: str, extracted: Path, gds: Path | None = None) -> tuple[Path, tuple[str, ...]]:
    """The extracted netlist of `cell` and its port order; CharacteriseError when it is missing or older than
    the cell's GDS `gds` (a layout changed since `make extract`)."""
    path = extracted / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing: run `make extract` (signoff extract) first")
    if gds is not None:
        if not gds.is_file():
            raise CharacteriseError(f"{gds} is missing: run `make extract`, which draws the layout first")
        if path.stat().st_mtime < gds.stat().st_mtime:
            raise CharacteriseError(f"{path} is older than {gds}: run `make extract` again")
    return path.resolve(), dk.subckt_ports(path.read_text(), cell, str(path))


def area_um2(cell: str, lef: Path) -> float:
    """SIZE W BY H of MACRO `cell` in a LEF file."""
    if not lef.is_file():
        raise CharacteriseError(f"{lef} is missing: the area of {cell} comes from its LEF")
    text = lef.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise CharacteriseError(f"{lef}: no MACRO {cell}")
    s = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", m.group(1), re.M)
    if not s:
        raise CharacteriseError(f"{lef}: MACRO {cell} has no SIZE")
    return round(float(s.group(1)) * float(s.group(2)), 6)


# ---------------------------------------------------------------------------------------------------------

def check_rails(deck: dk.Deck, vals: dict[str, float], where: str) -> None:
    """Every copy rests at its start rail at T0, and, after an edge, at the rail its state gives at the end (END_NS before the stop)."""
    vdd = dk.out_level(deck)                # the outputs' rail: VDD, or VDDH for a shifter
    tol = dk.RAIL_FRACTION * vdd
    for cp in deck.copies:
        y0 = cp.cand.y0
        v = vals[f"yop_{cp.key}" if cp.cand.in_edge == "none" else f"ya_{cp.key}"]
        if abs(v - y0 * vdd) > tol:
            raise RunError(f"{where}: copy {cp.key}: output {v:.4g} V at T0, expected {y0 * vdd:g} V "
                           f"({fmt_state(deck.cell, cp.cand.vec0, y0)})")
        if cp.cand.in_edge == "none":
            continue
        y1 = deck.cell.next(cp.cand.vec1(deck.cell), y0)
        v = vals[f"yb_{cp.key}"]
        if abs(v - y1 * vdd) > tol:
            raise RunError(f"{where}: copy {cp.key}: output {v:.4g} V at the end, expected {y1 * vdd:g} V")


def arc_figures(deck: dk.Deck, vals: dict[str, float], where: str,
                head: dict[str, float] | None = None) -> dict[str, dict[tuple[int, int], float]]:
    """delay and slew (ns) and energy (pJ) of each copy of a grid deck, by (i, j). A lengthened
    deck's supply charge is `head`'s (the first run's measurements) up to the first window's end, and its own
    from there to its stop."""
    vout = dk.out_level(deck)
    sources = [(dk.SUPPLY[p][0], dk.level(deck.corner, p)) for p in deck.cell.supplies]
    out: dict[str, dict[tuple[int, int], float]] = {"delay": {}, "slew": {}, "energy": {}}
    window_s = (deck.tstop_ns - dk.END_NS - deck.t0_ns) * 1e-9
    if deck.lengthened and head is None:
        raise RunError(f"{where}: a lengthened deck's energy needs its first run's charge")
    for cp in deck.copies:
        k = cp.key
        d, s = vals[f"d_{k}"], vals[f"s_{k}"]
        if not (d > 0 and s > 0):
            raise RunError(f"{where}: copy {k}: delay {d:g} s, slew {s:g} s: not both positive")
        supplied = leak = 0.0
        for h, v in sources:                             # each supply source: vdd_K, and vddh_K of a shifter
            q = vals[f"{h}q_{k}"]
            if deck.lengthened:
                if f"{h}q_{k}" not in head:
                    raise RunError(f"{where}: copy {k}: no charge of the first run")
                q = head[f"{h}q_{k}"] + q - vals[f"{h}qh_{k}"]
            supplied += -q * v                           # J from the source over [T0, end]
            leak += -0.5 * (vals[f"{h}la_{k}"] + vals[f"{h}lb_{k}"]) * v * window_s
        # the load charges from the outputs' own supply, to its level
        load = dk.LOADS_PF[cp.j] * 1e-12 * vout * vout if cp.cand.out_edge() == "rise" else 0.0
        e = supplied - leak - load
        if not math.isfinite(e):
            raise RunError(f"{where}: copy {k}: energy is not finite")
        out["delay"][(cp.i, cp.j)] = d * 1e9
        out["slew"][(cp.i, cp.j)] = s * 1e9
        out["energy"][(cp.i, cp.j)] = e * 1e12
    return out


def state_key(c: CellSpec, vec: tuple[int, ...], y: int) -> str:
    """The key of a stable state's leakage copy in the pins deck (pins_copies): the vector, and the output of
    a statetable cell (a combinational cell's outputs follow from the vector, whichever output `y` is)."""
    return f"s{''.join(map(str, vec))}{y if c.sequential else ''}"


def arc_list(c: CellSpec) -> list[tuple[str, str]]:
    """(output, input) of every arc: each output in order, each input that switches it (a candidate for
    either edge) in the cell's input order. A statetable cell's output has an arc from every input."""
    out = []
    for o in c.outputs:
        v = c.view(o)
        for pin in c.inputs:
            if any(candidates(v, pin).values()):
                out.append((o, pin))
    return out


def deck_name(c: CellSpec, corner: Corner, kind: str, out: str, pin: str, edge: str) -> str:
    """CELL_CORNER_KIND_PIN_EDGE, with the output before the pin in a cell of more than one output."""
    o = f"{out}_" if len(c.outputs) > 1 else ""
    return f"{c.name}_{corner.name}_{kind}_{o}{pin}_{edge}"


def end_state(c: CellSpec, cand: Candidate) -> tuple[tuple[int, ...], int]:
    vec1 = cand.vec1(c)
    return vec1, c.next(vec1, cand.y0)


def leak_currents(pins: dk.Deck, vals: dict[str, float], where: str, supply: str = "VDD") -> dict[str, float]:
    """Each stable state's current of one supply source (A, the source's sign: negative when it gives power)
    at the DC operating point, from a pins deck's leakage copies, by state_key."""
    h = dk.SUPPLY[supply][0]
    out = {}
    for cp in pins.copies:
        if cp.cand.in_edge != "none":
            continue
        name = f"{h}lk_{cp.key}"
        if name not in vals:
            raise RunError(f"{where}: no leakage current {name}")
        v = vals[name]
        if not math.isfinite(v):
            raise RunError(f"{where}: leakage current {name} is not finite")
        out[state_key(pins.cell, cp.cand.vec0, cp.cand.y0)] = v
    if not out:
        raise RunError(f"{where}: a pins deck with no leakage copy")
    return out


def unsettled(deck: dk.Deck, vals: dict[str, float], leaks: dict[str, float], where: str,
              supply: str = "VDD") -> dict[str, float]:
    """The copies of a grid deck whose window has not settled, by key: one supply source's current over the
    window's last 0.5 ns (lb) less the end state's leakage current of that source (`leaks`, from
    leak_currents), where its magnitude is above dk.SETTLE_A. RunError for a missing or non-finite current,
    or an end state with no leakage."""
    h = dk.SUPPLY[supply][0]
    out = {}
    for cp in deck.copies:
        vec1, y1 = end_state(deck.cell, cp.cand)
        sk = state_key(deck.cell, vec1, y1)
        if sk not in leaks:
            raise RunError(f"{where}: copy {cp.key}: no leakage current of its end state "
                           f"{fmt_state(deck.cell, vec1, y1)}")
        name = f"{h}lb_{cp.key}"
        if name not in vals:
            raise RunError(f"{where}: copy {cp.key}: no supply current at the window's end ({name})")
        excess = vals[name] - leaks[sk]
        if not math.isfinite(excess):
            raise RunError(f"{where}: copy {cp.key}: the supply current at the window's end is not finite")
        if abs(excess) > dk.SETTLE_A:
            out[cp.key] = excess
    return out


def lengthen(deck: dk.Deck, keys: list[str] | dict[str, float], base: str) -> dk.Deck:
    """A deck of `deck`'s copies named in `keys`, named BASE_lN, whose stop after the slowest ramp of the first
    deck is twice `deck`'s (dk.plan). CharacteriseError when that is past MAX_LENGTHENINGS, or its run would
    pass MAX_POINTS time points."""
    n = deck.lengthened + 1
    name = f"{base}_l{n}"
    if n > dk.MAX_LENGTHENINGS:
        raise CharacteriseError(f"{name}: the window has not settled after {deck.lengthened} lengthenings")
    d = dk.plan(deck.cell, deck.corner, deck.kind, name, [cp for cp in deck.copies if cp.key in keys], n,
                ramp_ns=deck.ramp_ns)
    if d.t0_ns != deck.t0_ns:
        raise CharacteriseError(f"{name}: T0 {d.t0_ns:g} ns, the deck it lengthens {deck.t0_ns:g} ns")
    if dk.least_points(d) > dk.MAX_POINTS:
        raise CharacteriseError(f"{name}: a stop of {d.tstop_ns:g} ns needs at least {dk.least_points(d)} time "
                                f"points at {d.tran_max_ns:g} ns, over {dk.MAX_POINTS} (design review DR7)")
    return d


def merge_figures(runs: list[tuple[dk.Deck, dict[str, dict[tuple[int, int], float]]]]) -> dict[str, dict[tuple[int, int], float]]:
    """One arc's figures from its first run and its lengthened runs, in order: delay and slew of the first
    run (at TRAN_MAX_NS), energy of the last run that held the copy."""
    f: dict[str, dict[tuple[int, int], float]] = {"delay": {}, "slew": {}, "energy": {}}
    for d, figs in runs:
        for kind, pts in figs.items():
            if kind == "energy" or not d.lengthened:
                f[kind].update(pts)
    return f


def unsettled_words(deck: dk.Deck, bad: dict[str, float]) -> str:
    return (f"{deck.name} (stop {deck.tstop_ns:g} ns): " +
            ", ".join(f"copy {k} {v * 1e9:+.1f} nA" for k, v in sorted(bad.items())) +
            f" from the end state's leakage, bound {dk.SETTLE_A * 1e9:g} nA")


def slowest_per_entry(runs: list[tuple[str, dict[str, dict[tuple[int, int], float]]]]
                      ) -> tuple[dict[str, dict[tuple[int, int], float]], dict[tuple[int, int], str]]:
    """One arc edge's figures from the grid runs of its side states, (side state, figures) each: at every
    entry the delay of the side state slowest there, with that side state's slew and energy; on equal delays,
    the first given. Also the side state of each entry. ModelError when a run lacks an entry of the first."""
    if not runs:
        raise ModelError("no side state to pick from")
    out: dict[str, dict[tuple[int, int], float]] = {"delay": {}, "slew": {}, "energy": {}}
    sides: dict[tuple[int, int], str] = {}
    for entry in runs[0][1]["delay"]:
        best = None
        for side, figs in runs:
            if any(entry not in figs[kind] for kind in out):
                raise ModelError(f"side state {side}: no figures at entry {entry}")
            if best is None or figs["delay"][entry] > best[1]["delay"][entry]:
                best = (side, figs)
        for kind in out:
            out[kind][entry] = best[1][kind][entry]
        sides[entry] = best[0]
    return out, sides


def table(points: dict[tuple[int, int], float]) -> Table:
    n, m = len(dk.SLEWS_NS), len(dk.LOADS_PF)
    missing = [(i, j) for i in range(n) for j in range(m) if (i, j) not in points]
    if missing:
        raise ModelError(f"grid points {missing[:3]} missing")
    return Table(dk.SLEWS_NS, dk.LOADS_PF, tuple(tuple(points[(i, j)] for j in range(m)) for i in range(n)))


def side_table(sides: dict[tuple[int, int], str]) -> Sides:
    n, m = len(dk.SLEWS_NS), len(dk.LOADS_PF)
    missing = [(i, j) for i in range(n) for j in range(m) if (i, j) not in sides]
    if missing:
        raise ModelError(f"grid points {missing[:3]} have no side state")
    return tuple(tuple(sides[(i, j)] for j in range(m)) for i in range(n))


def pins_copies(c: CellSpec) -> list[dk.Copy]:
    out = []
    i, j = dk.PIN_ENTRY
    for n, pin in enumerate(c.inputs):
        for vec, y in stable_states(c):
            edge = "rise" if vec[n] == 0 else "fall"
            cand = Candidate(pin, edge, vec, y)
            out.append(dk.Copy(f"{pin.lower()}{edge[0]}_{''.join(map(str, vec))}{y}", cand, i, j))
    for vec, y in stable_states(c):
        out.append(dk.Copy(state_key(c, vec, y), Candidate("", "none", vec, y), i, j))
    return out


def when_of(c: CellSpec, vec: tuple[int, ...], y: int) -> str:
    terms = [p if v else f"!{p}" for p, v in zip(c.inputs, vec)]
    if c.sequential:
        terms.append(c.output if y else f"!{c.output}")
    return "&".join(terms)


def leakage_pw(c: CellSpec, cp: dk.Copy, vals: dict[str, float], corner: Corner) -> float:
    """Power into the cell in a leakage copy's state, pW: from each supply (VDD, and VDDH of a shifter) and
    from each input held high. A source's current flows into its + node, so a source that gives power has a
    negative current."""
    vdd = corner.vdd
    p = -sum(vals[f"{dk.SUPPLY[s][0]}lk_{cp.key}"] * dk.level(corner, s) for s in c.supplies)
    p -= sum(vals[f"li_{pin.lower()}_{cp.key}"] * v * vdd for pin, v in zip(c.inputs, cp.cand.vec0))
    return p * 1e12


def pins_figures(c: CellSpec, deck: dk.Deck, vals: dict[str, float], where: str) -> tuple[tuple[InputPin, ...], tuple[Leakage, ...]]:
    vdd = deck.corner.vdd
    caps: dict[tuple[str, str], list[float]] = {}
    leaks = []
    for cp in deck.copies:
        if cp.cand.in_edge == "none":
            p = leakage_pw(c, cp, vals, deck.corner)
            if not p > 0:
                raise RunError(f"{where}: copy {cp.key}: leakage {p:g} pW is not positive")
            leaks.append(Leakage(when_of(c, cp.cand.vec0, cp.cand.y0), p))
            continue
        q = vals[f"qin_{cp.key}"]
        # The source's current flows into its + node: a rising input draws charge out of it (q < 0).
        charge = -q if cp.cand.in_edge == "rise" else q
        if not charge > 0:
            raise RunError(f"{where}: copy {cp.key}: input charge {q:g} C has the wrong sign for a "
                           f"{cp.cand.in_edge} edge")
        caps.setdefault((cp.cand.pin, cp.cand.in_edge), []).append(charge / vdd * 1e12)
    pins = []
    for pin in c.inputs:
        r, f = caps.get((pin, "rise")), caps.get((pin, "fall"))
        if not r or not f:
            raise RunError(f"{where}: pin {pin}: no capacitance for both edges")
        rc, fc = sum(r) / len(r), sum(f) / len(f)
        pins.append(InputPin(pin, (rc + fc) / 2, rc, fc))
    return tuple(pins), tuple(leaks)


# ---------------------------------------------------------------------------------------------------------

@dataclass
class Outcome:
    cells: dict[tuple[str, str], Cell]      # (cell, corner): the model
    decks: dict[str, int]                   # corner: decks run
    cpu_s: dict[str, float]                 # corner: seconds of ngspice, summed over its runs
    max_points: int
    wall_s: float


def characterise(specs: list[CellSpec], corners: list[Corner], build: Path, extracted: Path,
                 lefs: dict[str, Path], slots: int, gds: dict[str, Path] | None = None,
                 progress_label: str = "characterise") -> Outcome:
    """Every cell of `specs` at every corner: grid decks of every side state and pins decks in one pool of
    `slots`, runs done of runs planned printed at least every tenth of the way (Progress)."""
    t_start = time.monotonic()
    build.mkdir(parents=True, exist_ok=True)
    runs_txt = build / "runs.txt"
    runs_txt.write_text("")
    nets = {c.name: netlist_of(c.name, extracted, (gds or {}).get(c.name)) for c in specs}
    decks_run: dict[str, int] = {k.name: 0 for k in corners}
    cpu: dict[str, float] = {k.name: 0.0 for k in corners}
    max_pts = 0

    def execute(jobs: list[Job]) -> dict[str, dict[str, float]]:
        nonlocal max_pts
        jobs = sorted(jobs, key=lambda j: -j.weight)            # the longest first, so the pool ends together
        write_list([j.run for j in jobs], runs_txt, append=True)
        secs = run_all([j.run for j in jobs], slots, progress=progress)
        out = {}
        for j in jobs:
            where = str(j.run.folder)
            vals, npts = parse(j.run.log.read_text(errors="replace"), j.kinds, where, dk.MAX_POINTS)
            check_rails(j.deck, vals, where)
            out[j.deck.name] = vals
            max_pts = max(max_pts, npts)
            decks_run[j.deck.corner.name] += 1
            cpu[j.deck.corner.name] += secs[j.run.folder]
            (j.run.folder / "figures.json").write_text(json.dumps({"npts": npts, "seconds": secs[j.run.folder],
                                                                    "values": vals}, indent=1))
        return out

    # 1. grid and pins: every side state of every arc over the whole grid, a deck each, and a pins deck a
    # cell and corner
    sides: dict[tuple[str, str, str, str, str], list[tuple[Candidate, str]]] = {}
    grid: list[Job] = []
    for c in specs:
        for corner in corners:
            for out, pin in arc_list(c):
                v = c.view(out)
                for edge, cands in candidates(v, pin).items():
                    if not cands:
                        raise CharacteriseError(f"{c.name}: no candidate for {pin} -> {out} {edge}")
                    base = deck_name(c, corner, "grid", out, pin, edge)
                    names = []
                    for n, cand in enumerate(cands):
                        name = f"{base}_s{n + 1}" if len(cands) > 1 else base
                        grid.append(job(dk.plan(v, corner, "grid", name, dk.grid_copies(cand)), build,
                                        *nets[c.name]))
                        names.append((cand, name))
                    sides[(c.name, corner.name, out, pin, edge)] = names
            d = dk.plan(c, corner, "pins", f"{c.name}_{corner.name}_pins", pins_copies(c))
            grid.append(job(d, build, *nets[c.name]))
    progress = Progress(progress_label, len(grid))
    res = execute(grid)

    # 2. energy only from a settled window: each grid deck's copies whose supply current has not come back
    # to the end state's leakage run again, lengthened, until they have or the lengthenings run out.
    leaks = {}
    for j in grid:
        if j.deck.kind == "pins":
            for s in j.deck.cell.supplies:
                leaks[(j.deck.cell.name, j.deck.corner.name, s)] = leak_currents(j.deck, res[j.deck.name],
                                                                                 str(j.run.folder), s)
    held: dict[str, list[tuple[dk.Deck, dict[str, float]]]] = {}   # grid deck: its runs, the last one's copies win
    todo = []
    for j in grid:
        if j.deck.kind == "grid":
            held[j.deck.name] = [(j.deck, res[j.deck.name])]
            todo.append((j.deck.name, j.deck, res[j.deck.name], str(j.run.folder)))
    while todo:
        longer: list[tuple[str, Job]] = []
        failed = []
        for base, d, vals, where in todo:
            bad: dict[str, float] = {}
            for s in d.cell.supplies:                   # every source settled; the larger excess is named
                for key, v in unsettled(d, vals, leaks[(d.cell.name, d.corner.name, s)], where, s).items():
                    if abs(v) > abs(bad.get(key, 0.0)):
                        bad[key] = v
            if not bad:
                continue
            if d.lengthened >= dk.MAX_LENGTHENINGS:
                failed.append(unsettled_words(d, bad))
                continue
            print(f"characterise: lengthened: {unsettled_words(d, bad)}", flush=True)
            longer.append((base, job(lengthen(d, bad, base), build, *nets[d.cell.name])))
        if failed:
            raise CharacteriseError("energy window not settled after "
                                    f"{dk.MAX_LENGTHENINGS} lengthenings: " + "; ".join(failed))
        if not longer:
            break
        progress.add(len(longer))
        got = execute([j for _, j in longer])
        todo = []
        for base, j in longer:
            held[base].append((j.deck, got[j.deck.name]))
            todo.append((base, j.deck, got[j.deck.name], str(j.run.folder)))

    def grid_figures(name: str) -> dict[str, dict[tuple[int, int], float]]:
        first = held[name][0][1]
        return merge_figures([(d, arc_figures(d, vals, str(build / d.name), first if d.lengthened else None))
                              for d, vals in held[name]])

    cells: dict[tuple[str, str], Cell] = {}
    for c in specs:
        for corner in corners:
            arcs: dict[str, list[Arc]] = {o: [] for o in c.outputs}
            for out, pin in arc_list(c):
                v = c.view(out)
                f, at = {}, {}
                for edge in ("rise", "fall"):
                    runs = sides[(c.name, corner.name, out, pin, edge)]
                    f[edge], at[edge] = slowest_per_entry([(cand.side(v), grid_figures(name)) for cand, name in runs])
                arcs[out].append(Arc(
                    pin, timing_sense(v, pin),
                    table(f["rise"]["delay"]), table(f["rise"]["slew"]),
                    table(f["fall"]["delay"]), table(f["fall"]["slew"]),
                    table(f["rise"]["energy"]), table(f["fall"]["energy"]),
                    side_rise=side_table(at["rise"]), side_fall=side_table(at["fall"])))
            name = f"{c.name}_{corner.name}_pins"
            d = next(j.deck for j in grid if j.deck.name == name)
            pins, leaks = pins_figures(c, d, res[name], str(build / name))
            others = tuple(Output(o, tuple(arcs[o]), fn) for o, fn in c.others)
            cells[(c.name, corner.name)] = Cell(
                c.name, area_um2(c.name, lefs[c.name]), pins, c.output, tuple(arcs[c.output]), leaks,
                function=c.function, statetable=c.statetable, others=others, output_supply=c.output_supply)
    return Outcome(cells, decks_run, cpu, max_pts, time.monotonic() - t_start)
