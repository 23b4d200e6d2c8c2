"""Gate orders of a static NCL gate on one diffusion strip a band, and whether their wiring fits the
template's Metal1 levels. A design aid for writing a cell's layout.py; it checks no layout.

    python -m clockless_bridge.layout.plan NETWORK [--breaks N] [--levels N] [--budget N] [--orders N] [--show N]

A network is an NMOS and a PMOS series-parallel expression of gate labels NET.TERM (term s Set, h Hold,
r Reset); the output inverter (gate YB, drain Y) is put at the strip's left end. Every order of columns that
is an Euler trail of both networks at once (with at most --breaks diffusion breaks) is tried.

The wiring model (levels as spec/template.md allows, 0 = link.n_y0 0.94 um to 5 = 2.64 um at pitch
M1.a + M1.b = 0.34 um; a sixth does not fit under the PMOS contacts' Metal1 at 3.02 um):
- x positions: the strip's nodes and columns in order; the inverter's gate is x 1.
- YB: the NMOS YB nodes joined along one level, the PMOS ones along another; the inverter's gate fed from
  the NMOS side (N), the PMOS side (P) or both (F, a folded inverter); with N or P the two links meet over
  the strip's right end. Repeated inner nodes of a band are joined along a level of their band.
- Inputs and Y: one horizontal piece between consecutive columns of a net (adjacent columns share a poly
  bridge and one contact), with a step to the contact's level just inside each end. A poly contact's level
  is limited by the bands beside it (no level 3 or 4 over a 1.12 um PMOS, no level 1 over the inverter's
  0.74 um NMOS; level 0 and 5 only beside narrow devices).
- Two pieces of different nets may not share a level where their x spans meet; a vertical (a node's contact
  to its link, a step, a feed) may not cross another net's piece.
- Pins (with pins=True): a pin box is 0.21 um tall on a row y = 0.42 k, so beside a level it reaches into
  the next one; each input needs one x where its piece sits on a level whose neighbour is free of other nets
  from x - 1 to x + 1, reserved as soon as the net is placed so that later nets keep off it: level 1 with 0 free (row 1.26 um), 3 with 4 free (2.10 um), 4 with 5 or 3 free, 2
  with 1 and 3, 3 and 4, or 0 and 1 free, 0 with 1 free, 5 with 4 free. Y's pin sits on its vertical at x 0.

Outcomes a order: routed, no route (every assignment tried), or undecided (the search's step budget ran
out): an undecided order is never counted as either.
"""

from __future__ import annotations

import argparse
import collections
import itertools
import sys
from dataclasses import dataclass, field


class PlanError(Exception):
    pass


def P(*a):
    return ("p", list(a))


def S(*a):
    return ("s", list(a))


def _check(net) -> None:
    if isinstance(net, str):
        g, _, term = net.partition(".")
        if not g or term not in ("s", "h", "r"):
            raise PlanError(f"gate label {net!r}: NET.s, NET.h or NET.r")
        return
    if not (isinstance(net, tuple) and len(net) == 2 and net[0] in ("p", "s") and net[1]):
        raise PlanError(f"not a network: {net!r}")
    for part in net[1]:
        _check(part)


def realise(net, a: str, b: str, fresh) -> list[list[tuple[str, str, str]]]:
    """Every edge list of `net` between nodes a and b, series orders permuted."""
    if isinstance(net, str):
        return [[(net, a, b)]]
    kind, parts = net
    out = []
    if kind == "p":
        for combo in itertools.product(*[realise(p, a, b, fresh) for p in parts]):
            out.append([e for x in combo for e in x])
        return out
    for perm in sorted(set(itertools.permutations(range(len(parts))))):
        nodes = [a] + [next(fresh) for _ in parts[1:]] + [b]
        for combo in itertools.product(*[realise(parts[perm[i]], nodes[i], nodes[i + 1], fresh)
                                         for i in range(len(parts))]):
            out.append([e for x in combo for e in x])
    return out


def _fresh(prefix: str):
    i = 0
    while True:
        i += 1
        yield f"{prefix}{i}"


def trails(en, ep, breaks: int):
    """Orders of columns (gate N, n left, n right, p left, p right, gate P) using every NMOS and PMOS edge
    once, NMOS and PMOS gates of a column on one net, with at most `breaks` diffusion breaks."""
    n, out = len(en), []
    net = lambda s: s.split(".")[0]

    def step(un, up, cn, cp, cols, brk):
        if len(cols) == n:
            out.append((tuple(cols), brk))
            return
        for i, (g, a, b) in enumerate(en):
            if un >> i & 1:
                continue
            for j, (g2, c, d) in enumerate(ep):
                if up >> j & 1 or net(g2) != net(g):
                    continue
                for na, nb in ((a, b), (b, a)):
                    for pa, pb in ((c, d), (d, c)):
                        k = brk + (cn is not None and (na != cn or pa != cp))
                        if k <= breaks:
                            step(un | 1 << i, up | 1 << j, nb, pb, cols + [(g, na, nb, pa, pb, g2)], k)
    step(0, 0, None, None, [], 0)
    return out


def sites(cols) -> list[tuple]:
    """x positions: ('n', NMOS net, PMOS net) nodes and ('c', net, nmos class, pmos class) columns; class
    'i' inverter, 'w' wide (Set 0.58 or Reset 1.12 um), 'n' narrow (Hold, 0.30 um)."""
    out = [("n", cols[0][1], cols[0][3])]
    for k, c in enumerate(cols):
        if k and (c[1] != cols[k - 1][2] or c[3] != cols[k - 1][4]):
            out.append(("n", c[1], c[3]))
        nt = "i" if c[0] == "I" else ("w" if c[0].endswith(".s") else "n")
        pt = "w" if c[0] == "I" else ("w" if c[5].endswith(".r") else "n")
        out.append(("c", c[0].split(".")[0], nt, pt))
        out.append(("n", c[2], c[4]))
    return out


def _items(st, feed: str):
    segs, conts = [], {}
    nets = collections.defaultdict(list)
    for x, s in enumerate(st):
        if s[0] == "c" and s[1] != "I":
            nets[s[1]].append(x)
            lv = {1, 2, 3, 4}
            if s[3] == "w":
                lv -= {3, 4}
            if s[2] == "i":
                lv -= {1}
            if s[2] == "n":
                lv.add(0)
            if s[3] == "n":
                lv.add(5)
            conts[x] = (s[1], lv)
    for net, xs in nets.items():
        groups = []
        for x in xs:
            if groups and x - groups[-1][-1] == 2:
                groups[-1].append(x)
            else:
                groups.append([x])
        reps = []
        for gr in groups:
            lv = set()
            for x in gr:
                lv |= conts.pop(x)[1]
            conts[gr[0]] = (net, lv)
            reps.append(gr[0])
        pts = ([0] if net == "Y" else []) + reps
        for a, b in zip(pts, pts[1:]):
            segs.append((net, a, b))
    nodes = [(x, s) for x, s in enumerate(st) if s[0] == "n"]
    ybn = [x for x, s in nodes if s[1] == "YB"]
    ybp = [x for x, s in nodes if s[2] == "YB"]
    if not ybn or not ybp:
        raise PlanError("a band has no YB node")
    end = len(st)
    band = [dict(name="YBn", net="YB", x0=1 if feed in "NF" else min(ybn), x1=max(ybn) if feed == "F" else end,
                 lv=(0, 1), side="n", nodes=ybn),
            dict(name="YBp", net="YB", x0=1 if feed in "PF" else min(ybp), x1=max(ybp) if feed == "F" else end,
                 lv=(3, 4, 5), side="p", nodes=ybp)]
    for side, k in (("n", 1), ("p", 2)):
        pos = collections.defaultdict(list)
        for x, s in nodes:
            pos[s[k]].append(x)
        for net, v in pos.items():
            if net in ("S", "D", "Y", "YB") or len(v) < 2:
                continue
            band.append(dict(name=side + net, net=net, x0=min(v), x1=max(v), lv=(0, 1) if side == "n" else (4, 5),
                             side=side, nodes=v))
    return band, segs, conts, end


@dataclass
class Outcome:
    routed: bool | None            # None: undecided (budget)
    feed: str = ""
    levels: dict = field(default_factory=dict)


PIN_NEIGHBOURS = {0: ((1,),), 1: ((0,),), 2: ((1, 3), (3, 4), (0, 1)), 3: ((4,),), 4: ((5,), (3,)), 5: ((4,),)}


def _pins_ok(pieces, nets) -> bool:
    for net in nets:
        ok = False
        for x0, x1, lv, n in pieces:
            if n != net:
                continue
            for x in range(x0, x1 + 1):
                for need in PIN_NEIGHBOURS.get(lv, ()):
                    if all(not any(q[3] != net and q[2] == l and not (x + 1 < q[0] or q[1] < x - 1) for q in pieces)
                           for l in need):
                        ok = True
                        break
                if ok:
                    break
            if ok:
                break
        if not ok:
            return False
    return True


def solve(st, feed: str, levels: int = 6, budget: int = 200000, pins: bool = True) -> Outcome:
    band, segs, conts, end = _items(st, feed)
    pin_nets = sorted({net for net, _, _ in segs} - {"Y"})
    top = levels - 1
    L = range(levels)
    pieces, verts = [], []

    def fits(ps, vs):
        for x0, x1, lv, net in ps:
            if any(q[3] != net and q[2] == lv and not (x1 < q[0] or q[1] < x0) for q in pieces):
                return False
            if any(v[3] != net and v[1] <= lv <= v[2] and x0 <= v[0] <= x1 for v in verts + vs):
                return False
        for x, lo, hi, net in vs:
            if any(q[3] != net and lo <= q[2] <= hi and q[0] <= x <= q[1] for q in pieces):
                return False
        return True

    def push(ps, vs):
        if not fits(ps, vs):
            return False
        pieces.extend(ps)
        verts.extend(vs)
        return True

    def pop(ps, vs):
        del pieces[len(pieces) - len(ps):]
        del verts[len(verts) - len(vs):]

    res, steps = {}, [budget]
    joined = feed == "F"

    def band_geom(it, lv):
        vs = [(x, 0, lv, it["net"]) if it["side"] == "n" else (x, lv, top, it["net"]) for x in it["nodes"]]
        if it["name"] == "YBn" and it["x0"] == 1:
            vs.append((1, lv, max(lv, 1), "YB"))
        if it["name"] == "YBp" and it["x0"] == 1:
            vs.append((1, min(lv, 3), lv, "YB"))
        if it["name"] == "YBp" and not joined:
            vs.append((end, res["YBn"], lv, "YB"))
        return [(it["x0"], it["x1"], lv, it["net"])], vs

    cols_of = collections.defaultdict(list)
    for x, (net, _) in conts.items():
        cols_of[net].append(x)
    var = []
    for net in sorted(cols_of, key=lambda n: min(cols_of[n])):
        for x in sorted(cols_of[net]):
            var.append(("c", x))
            var += [("s", s) for s in segs if s[0] == net and s[2] == x]
        if pins and net in pin_nets:
            var.append(("pin", net))   # a place for the net's pin, kept free of later nets
    band.sort(key=lambda it: it["name"] != "YBn")
    undecided = [False]
    contlv = {}

    def rec_var(k):
        steps[0] -= 1
        if steps[0] < 0:
            undecided[0] = True
            return False
        if k == len(var):
            return not pins or _pins_ok(pieces, pin_nets)
        kind, v = var[k]
        if kind == "pin":
            spots = sorted({(x, lv) for x0, x1, lv, n in pieces if n == v for x in range(x0, x1 + 1)})
            for x, lv in spots:
                for need in PIN_NEIGHBOURS.get(lv, ()):
                    if any(l > top for l in need):
                        continue
                    ps = [(x - 1, x + 1, l, v) for l in need]
                    if push(ps, []):
                        res[f"pin {v}"] = f"x {x}, level {lv}"
                        if rec_var(k + 1):
                            return True
                        del res[f"pin {v}"]
                        pop(ps, [])
            return False
        if kind == "c":
            net, lvs = conts[v]
            for lv in sorted(l for l in lvs if l <= top):
                ps = [(v, v, lv, net)]
                if push(ps, []):
                    contlv[v] = lv
                    if rec_var(k + 1):
                        return True
                    del contlv[v]
                    pop(ps, [])
            return False
        net, a, b = v
        for lv in L:
            ps, vs = [], []
            la, lb = contlv.get(a, lv), contlv.get(b, lv)
            xa, xb = a, b
            if la != lv:
                ps.append((a, a + 1, la, net))
                vs.append((a + 1, min(la, lv), max(la, lv), net))
                xa = a + 1
            if lb != lv:
                ps.append((b - 1, b, lb, net))
                vs.append((b - 1, min(lb, lv), max(lb, lv), net))
                xb = b - 1
            if xa > xb:
                continue
            ps.append((xa, xb, lv, net))
            if push(ps, vs):
                res[f"{net}{a}"] = lv
                if rec_var(k + 1):
                    return True
                del res[f"{net}{a}"]
                pop(ps, vs)
        return False

    def rec_band(k):
        if k == len(band):
            return rec_var(0)
        it = band[k]
        for lv in it["lv"]:
            if lv > top:
                continue
            ps, vs = band_geom(it, lv)
            if push(ps, vs):
                res[it["name"]] = lv
                if rec_band(k + 1):
                    return True
                del res[it["name"]]
                pop(ps, vs)
        return False

    verts.append((0, 0, top, "Y"))
    if rec_band(0):
        return Outcome(True, feed, dict(res, **{f"contact@{x}": v for x, v in contlv.items()}))
    return Outcome(None if undecided[0] else False, feed)


def route(cols, feeds: str = "NPF", levels: int = 6, budget: int = 200000, pins: bool = True) -> list[Outcome]:
    st = sites(cols)
    return [solve(st, f, levels, budget, pins) for f in feeds]


# The networks studied for TH23_1 and TH34W2_1 (spec/cells.md), and TH22_1's for the tests.
def _tables():
    def maj(t):
        A, B, C = "A." + t, "B." + t, "C." + t
        return {"factored": P(S(A, P(B, C)), S(B, C)), "pairs": P(S(A, B), S(A, C), S(B, C)),
                "pos": S(P(A, B), P(A, C), P(B, C))}
    reset3 = S("A.r", "B.r", "C.r")
    hold3 = S("Y.h", P("A.h", "B.h", "C.h"))
    nets = {
        "TH22_pairs": ([P(S("A.s", "B.s"), S("A.h", "Y.h"), S("B.h", "Y.h"))],
                       [P(S("A.r", "B.r"), S("A.h", "Y.h"), S("B.h", "Y.h"))]),
        "TH23_merged": ([P(S(P("A.s", "B.s"), P("C.s", "Y.h")), S("A.s", "B.s"), S("C.h", "Y.h"))],
                        [S(P(S("A.r", "B.r"), S("C.h", "Y.h")), P("A.r", "B.r"), P("C.r", "Y.h"))]),
        "TH23_sop": ([P(S("A.s", "B.s"), S("A.s", "C.s"), S("B.s", "C.s"), S("A.h", "Y.h"), S("B.h", "Y.h"),
                        S("C.h", "Y.h"))],
                     [P(reset3, S("Y.h", "A.h", "B.h"), S("Y.h", "A.h", "C.h"), S("Y.h", "B.h", "C.h"))]),
        "TH34W2_merged": ([P(S(P("A.s", "Y.h"), P("B.s", "C.s", "D.s")), S("A.h", "Y.h"), S("B.s", "C.s", "D.s"))],
                          [S(P(S("A.h", "Y.h"), S("B.r", "C.r", "D.r")), P("A.r", "Y.h"), P("B.r", "C.r", "D.r"))]),
        "TH34W2_sep": ([P(S("A.s", P("B.s", "C.s", "D.s")), S("B.s", "C.s", "D.s"), S("Y.h", P("A.h", "B.h", "C.h", "D.h")))],
                       [P(S("A.r", "B.r", "C.r", "D.r"), S("Y.h", P(S("A.h", P("B.h", "C.h", "D.h")), S("B.h", "C.h", "D.h"))))]),
    }
    for form in ("factored", "pairs", "pos"):
        nets[f"TH23_sep_{form}"] = ([P(maj("s")[form], hold3)],
                                    [P(reset3, S("Y.h", m)) for m in maj("h").values()])
    return nets


NETWORKS = _tables()


def study(name: str, breaks: int = 0, levels: int = 6, budget: int = 200000, show: int = 3, orders: int = 0,
          pins: bool = True, out=sys.stdout):
    """Try every order of the network (or the first `orders` of them); print the first routed ones and the
    counts, and say when the order limit stopped the study."""
    if name not in NETWORKS:
        raise PlanError(f"no network {name!r}: {', '.join(NETWORKS)}")
    nmos, pmos = NETWORKS[name]
    for net in nmos + pmos:
        _check(net)
    seen, counts, shown = set(), collections.Counter(), 0
    for nm in nmos:
        for pm in pmos:
            for en in realise(nm, "YB", "S", _fresh("n")):
                for ep in realise(pm, "D", "YB", _fresh("p")):
                    for cols, brk in trails(en + [("I", "Y", "S")], ep + [("I", "Y", "D")], breaks):
                        if cols[0][0] != "I" or cols[0][1] != "Y":
                            continue
                        key = tuple(cols)
                        if key in seen:
                            continue
                        if orders and len(seen) == orders:
                            counts["stopped"] = 1
                            break
                        seen.add(key)
                        outs = route(cols, levels=levels, budget=budget, pins=pins)
                        if any(o.routed for o in outs):
                            counts["routed"] += 1
                            if shown < show:
                                shown += 1
                                st = sites(cols)
                                print(f"routed, {brk} break(s): " + " ".join(f"{c[0]}/{c[5]}" for c in cols), file=out)
                                print("  NMOS " + " ".join(s[1] if s[0] == "n" else "|" for s in st), file=out)
                                print("  PMOS " + " ".join(s[2] if s[0] == "n" else "|" for s in st), file=out)
                                for o in outs:
                                    if o.routed:
                                        print(f"  feed {o.feed}: {o.levels}", file=out)
                        elif any(o.routed is None for o in outs):
                            counts["undecided"] += 1
                        else:
                            counts["no route"] += 1
    print(f"{name}: {len(seen)} orders, {counts['routed']} routed, {counts['no route']} no route, "
          f"{counts['undecided']} undecided ({levels} levels, at most {breaks} break(s), budget {budget}, "
          f"pins {'modelled' if pins else 'not modelled'})"
          + (f"; stopped at the limit of {orders} orders, the rest not tried" if counts["stopped"] else ""), file=out)
    return counts


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m clockless_bridge.layout.plan")
    ap.add_argument("network")
    ap.add_argument("--breaks", type=int, default=0)
    ap.add_argument("--levels", type=int, default=6)
    ap.add_argument("--budget", type=int, default=200000)
    ap.add_argument("--show", type=int, default=3)
    ap.add_argument("--orders", type=int, default=0, help="try at most this many orders (0: all)")
    ap.add_argument("--no-pins", action="store_true", help="leave the input pins out of the model")
    a = ap.parse_args(argv)
    try:
        study(a.network, a.breaks, a.levels, a.budget, a.show, a.orders, not a.no_pins)
    except PlanError as e:
        print(f"plan: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
