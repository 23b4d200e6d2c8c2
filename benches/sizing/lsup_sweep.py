"""LSUP_DR_1 sizing sweep: writes one deck of benches/sizing/LSUP_DR_1_sweep.sp per design point and corner
into build/sizing_lsup/<run>/, runs ngspice through the characteriser's runner (the kit's .spiceinit in
each run folder, one pool, one thread a run), reads its 'RESULT' lines and prints one table of figures a
point, then the pick.

    PYTHONPATH=src build/venv/bin/python benches/sizing/lsup_sweep.py [--run NAME] [--points a,b,...] [-j 2]

A measurement that is missing, failed or garbled raises SweepError; nothing is read as zero.
"""

import argparse
import itertools
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from clockless_bridge.characterise.run import Run, pdk_root, run_all  # noqa: E402

BENCH = ROOT / "benches" / "sizing" / "LSUP_DR_1_sweep.sp"
OUT = ROOT / "build" / "sizing_lsup"

VDD_COLD = 1.08          # V, the cold corners' VDD; flip margin = 1.08 V - lowest level that flips
FLIP_FLOOR = 0.40        # V, the flip loop stops here at the latest
FLIP_STEP = 0.01         # V
SLEW_2080 = 96.6e-12     # s, Liberty table entry (1, 1)
CLOAD = "23.4f"          # Liberty table entry (1, 1)
TSTEP = "10p"            # tran step and its bound: 4100 points at most a 41 ns run, plus breakpoints
MAX_POINTS = 20000       # a run with more time points than this is refused

# name, model section, temperature C, VDD V, VDDH V, flip loop
CORNERS = [
    ("tt27", "mos_tt", 27, 1.2, 3.3, False),
    ("tt125", "mos_tt", 125, 1.2, 3.3, False),
    ("ss_m40", "mos_ss", -40, 1.08, 3.6, True),
    ("sf_m40", "mos_sf", -40, 1.08, 3.6, True),
    ("ss_125", "mos_ss", 125, 1.08, 3.0, False),
]

FIXED = dict(wni=0.74, wpi=1.12, ld=0.45, lp=0.40)


class SweepError(Exception):
    pass


def point(wd, ngd, wp, wno, wpo, lp=FIXED["lp"], **kw):
    p = dict(FIXED, wd=wd, ngd=ngd, wp=wp, lp=lp, wno=wno, wpo=wpo,
             ngno=max(1, math.ceil(wno / 0.9 - 1e-9)), ngpo=max(1, math.ceil(wpo / 1.5 - 1e-9)))
    p.update(kw)
    p["name"] = p.get("name") or "d{:.1f}x{}_p{:.2f}l{:.2f}_o{:.2f}_{:.2f}".format(wd, ngd, wp, lp, wno, wpo)
    return p


def grid():
    """The sweep: pull-down width (fingers at most 0.9 um), load length, output inverter (12 points); then
    wider loads with wider pull-downs, a load L of 0.5 um and an output NMOS of 1.0 um (7 points)."""
    pts = []
    for (wd, ngd), lp, (wno, wpo) in itertools.product(
            [(2.7, 3), (3.6, 4), (4.5, 5)], [0.4, 0.8], [(0.6, 1.2), (1.0, 2.0)]):
        pts.append(point(wd, ngd, 0.3, wno, wpo, lp))
    for wd, ngd, wp, wno, wpo, lp in [(3.6, 4, 0.3, 1.0, 1.2, 0.4), (4.5, 5, 0.4, 0.6, 1.2, 0.4),
                                      (4.5, 5, 0.4, 1.0, 1.2, 0.4), (5.4, 6, 0.5, 0.6, 1.2, 0.4),
                                      (5.4, 6, 0.5, 1.0, 1.2, 0.4), (3.6, 4, 0.3, 0.6, 1.2, 0.5),
                                      (3.6, 4, 0.4, 0.6, 1.2, 0.4)]:
        pts.append(point(wd, ngd, wp, wno, wpo, lp))
    return pts


def area(p):
    """Gate area (um2) and hv width (um) of one rail."""
    hv = [(p["wd"], p["ld"])] * 2 + [(p["wp"], p["lp"])] * 2 + [(p["wno"], 0.45), (p["wpo"], 0.40)]
    lv = [(p["wni"], 0.13), (p["wpi"], 0.13)]
    return sum(w * l for w, l in hv + lv), sum(w for w, _ in hv)


def deck(p, corner):
    name, lib, temp, vdd, vddh, flip = corner
    tramp = SLEW_2080 / 0.6
    subs = {
        "POINT": p["name"], "CORNER": name, "MOSLIB": lib, "TEMP": str(temp), "VDD": "%.2f" % vdd,
        "VDDH": "%.2f" % vddh, "VDD2": "%.4f" % (vdd / 2), "VDDH2": "%.4f" % (vddh / 2), "CLOAD": CLOAD,
        "TRAMP": "%.1fps" % (tramp * 1e12), "T1": "%.4gp" % (1000 + tramp * 1e12),
        "T2": "%.4gp" % (21000 + tramp * 1e12), "TSTEP": TSTEP, "PDK_ROOT": pdk_root(),
        "WNI": "%gu" % p["wni"], "WPI": "%gu" % p["wpi"], "WD": "%gu" % p["wd"], "LD": "%gu" % p["ld"],
        "NGD": str(p["ngd"]), "WP": "%gu" % p["wp"], "LP": "%gu" % p["lp"], "WNO": "%gu" % p["wno"],
        "NGNO": str(p["ngno"]), "WPO": "%gu" % p["wpo"], "NGPO": str(p["ngpo"]),
        "FLIP": flip_loop(vdd, vddh) if flip else "",
    }
    text = BENCH.read_text()
    for k, v in subs.items():
        text = text.replace("@%s@" % k, v)
    if "@" in text:
        raise SweepError("unfilled placeholder in the deck: %s" % re.findall(r"@\w+@", text))
    return text


def flip_levels(vdd):
    n = int(round((vdd - FLIP_FLOOR) / FLIP_STEP))
    return ["%.2f" % (vdd - FLIP_STEP * i) for i in range(1, n + 1)]


def flip_loop(vdd, vddh):
    h = "%.4f" % (vddh / 2)
    return "\n".join([
        "* 3) flip margin",
        "foreach vv %s" % " ".join(flip_levels(vdd)),
        "  destroy all",
        "  alter vvdd dc = $vv",
        "  tran %s 41n 0 %s" % (TSTEP, TSTEP),
        "  meas tran y0 find v(y) at=0.9n",
        "  meas tran y1 find v(y) at=21n",
        "  meas tran y2 find v(y) at=41n",
        '  echo "RESULT flip_$vv $&y0 $&y1 $&y2"',
        "  if (y0 > %s) or (y1 < %s) or (y2 > %s)" % (h, h, h),
        "    break",
        "  end",
        "end",
    ])


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(text, corner, where="run"):
    """The RESULT lines of one run -> figures. Raises SweepError on anything missing or garbled."""
    name, lib, temp, vdd, vddh, flip = corner
    res, flips = {}, []
    for line in text.splitlines():
        if not line.startswith("RESULT "):
            continue
        parts = line.split()
        vals = parts[2:]
        if not vals or not all(re.fullmatch(NUM, v) for v in vals):
            raise SweepError("%s: garbled or failed measurement: %r" % (where, line))
        if parts[1].startswith("flip_"):
            if len(vals) != 3:
                raise SweepError("%s: flip line needs 3 values: %r" % (where, line))
            flips.append((float(parts[1][5:]), [float(v) for v in vals]))
        else:
            if len(vals) != 1:
                raise SweepError("%s: one value expected: %r" % (where, line))
            res[parts[1]] = float(vals[0])
    need = ["points", "drise", "dfall", "ih_a0", "il_a0", "ih_a1", "il_a1", "end"]
    missing = [k for k in need if k not in res]
    if missing:
        raise SweepError("%s: measurement missing: %s" % (where, ", ".join(missing)))
    if res["points"] > MAX_POINTS:
        raise SweepError("%s: %d time points, over the bound %d" % (where, res["points"], MAX_POINTS))
    for k in ("drise", "dfall"):
        if not 0 < res[k] < 20e-9:
            raise SweepError("%s: %s = %g s out of (0, 20 ns)" % (where, k, res[k]))
    fig = {k: res[k] for k in need[1:7]}
    fig["points"] = int(res["points"])
    fig["flips_nominal"] = bool(flips) and abs(flips[0][0] - vdd) < 1e-6 and flipped(flips[0][1], vddh)
    if not flips or abs(flips[0][0] - vdd) > 1e-6:
        raise SweepError("%s: flip at the corner's VDD %.2f V missing" % (where, vdd))
    if flip:
        fig["vmin"] = lowest_flip(flips, vdd, vddh, where)
        fig["margin"] = None if fig["vmin"] is None else round(vdd - fig["vmin"], 3)
    return fig


def flipped(ys, vddh):
    y0, y1, y2 = ys
    return y0 < vddh / 2 < y1 and y2 < vddh / 2


def lowest_flip(flips, vdd, vddh, where="run"):
    """Lowest level of the downward 10 mV scan that still flips both ways; None if the corner's VDD fails.
    The scan must be complete: it ends at a failing level or at the floor."""
    levels = [v for v, _ in flips]
    expect = [vdd] + [float(x) for x in flip_levels(vdd)]
    if levels != expect[:len(levels)]:
        raise SweepError("%s: flip levels out of order: %s" % (where, levels))
    last = None
    for v, ys in flips:
        if not flipped(ys, vddh):
            return last
        last = v
    if abs(levels[-1] - expect[-1]) > 1e-9:
        raise SweepError("%s: flip scan stopped at %.2f V without a failing level" % (where, levels[-1]))
    return last




MIN_MARGIN = 0.150       # V, flip margin at ss and sf -40 C
TT_GOAL = 0.25e-9        # s, slower edge at tt 27 C
HV_BUDGET = 10.0         # um, hv width of a rail
CHOSEN = "d3.6x4_p0.30l0.40_o1.00_1.20"   # the point written into cells/LSUP_DR_1/LSUP_DR_1.cdl


def pick(rows, min_margin=MIN_MARGIN, tt_goal=TT_GOAL, hv_budget=HV_BUDGET):
    """Among points flipping with at least min_margin at ss and sf -40 C: if some meet the tt goal, the least
    hv width of them; else, among those within hv_budget a rail (all of them if none is), the least tt
    slower edge (compared at 1 ps), then the least hv width, then the name."""
    ok = [r for r in rows if all(r[c]["margin"] is not None and r[c]["margin"] >= min_margin - 1e-9
                                 for c in ("ss_m40", "sf_m40"))]
    if not ok:
        return None
    fast = [r for r in ok if tt_slow(r) <= tt_goal]
    if fast:
        return min(fast, key=lambda r: (round(r["hv_width"], 6), tt_slow(r), r["name"]))
    pool = [r for r in ok if r["hv_width"] <= hv_budget + 1e-9] or ok
    return min(pool, key=lambda r: (round(tt_slow(r) * 1e12), round(r["hv_width"], 6), r["name"]))


def cdl_sizes(p):
    """Device -> (w, l, ng) in um of a point, as cells/LSUP_DR_1/LSUP_DR_1.cdl names them (one rail)."""
    return {"MNI": (p["wni"], 0.13, 1), "MPI": (p["wpi"], 0.13, 1), "MND": (p["wd"], p["ld"], p["ngd"]),
            "MNDB": (p["wd"], p["ld"], p["ngd"]), "MPL": (p["wp"], p["lp"], 1), "MPLB": (p["wp"], p["lp"], 1),
            "MNO": (p["wno"], 0.45, p["ngno"]), "MPO": (p["wpo"], 0.40, p["ngpo"])}


def tt_slow(r):
    return max(r["tt27"]["drise"], r["tt27"]["dfall"])


def table(rows):
    cols = ["point", "hv W um", "gate um2", "margin ss mV", "margin sf mV"]
    for c in ("tt27", "ss_m40", "sf_m40", "ss_125"):
        cols += ["%s rise ps" % c, "%s fall ps" % c]
    cols += ["I27 a0 pA", "I27 a1 pA", "I125 a0 nA", "I125 a1 nA"]
    out = ["| " + " | ".join(cols) + " |", "|" + "---|" * len(cols)]
    for r in rows:
        m = lambda c: "no flip" if r[c]["margin"] is None else "%d" % round(r[c]["margin"] * 1000)
        cells = [r["name"], "%.2f" % r["hv_width"], "%.2f" % r["gate_area"], m("ss_m40"), m("sf_m40")]
        for c in ("tt27", "ss_m40", "sf_m40", "ss_125"):
            cells += ["%.1f" % (r[c]["drise"] * 1e12), "%.1f" % (r[c]["dfall"] * 1e12)]
        for c, s in (("tt27", 1e12), ("tt125", 1e9)):
            for a in ("a0", "a1"):
                cells.append("%.3g" % ((r[c]["ih_" + a] + r[c]["il_" + a]) * s))
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", default="sweep")
    ap.add_argument("--points", default="")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    if a.j > 2:
        raise SystemExit("at most 2 ngspice runs at a time")
    pts = grid()
    if a.points:
        pts = [point(*[float(x) if "." in x else int(x) for x in s.split(":")]) for s in a.points.split(",")]
    base = OUT / a.run
    runs = [Run(base / ("%s_%s" % (p["name"], c[0])), deck(p, c)) for p in pts for c in CORNERS]
    run_all(runs, a.j)          # RunError naming each run whose ngspice exited non-zero
    figs = [parse(r.log.read_text(errors="replace"), c, str(r.folder))
            for r, (p, c) in zip(runs, [(p, c) for p in pts for c in CORNERS])]
    rows = []
    for i, p in enumerate(pts):
        r = dict(p)
        r["gate_area"], r["hv_width"] = area(p)
        for j, c in enumerate(CORNERS):
            r[c[0]] = figs[i * len(CORNERS) + j]
        rows.append(r)
    (base / "figures.json").write_text(json.dumps(rows, indent=1))
    print(table(rows))
    best = pick(rows)
    print("\npick: %s" % (best["name"] if best else "none (no point flips with 150 mV at ss and sf -40 C)"))
    if best:
        print("pick sizes (um): MND, MNDB w=%g l=%g ng=%d; MPL, MPLB w=%g l=%g; MNO w=%g l=0.45 ng=%d; "
              "MPO w=%g l=0.4 ng=%d; MNI w=%g, MPI w=%g l=0.13"
              % (best["wd"], best["ld"], best["ngd"], best["wp"], best["lp"], best["wno"], best["ngno"],
                 best["wpo"], best["ngpo"], best["wni"], best["wpi"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
