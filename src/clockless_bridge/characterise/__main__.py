"""Command line of the characteriser.

    python -m clockless_bridge.characterise CELL ... [-j N]
        the library's cells at tt and ss: runs under build/char/, Liberty build/lib/NAME.lib (one per
        corner), Verilog build/verilog/CELL.v from the tt Liberty, build/char/summary.json
    python -m clockless_bridge.characterise --kit CELL ... [-j N]
        kit cells through the same benches (comparison only): runs under build/char_kit/, Liberty
        build/char_kit/NAME.lib; no Verilog

Each needs build/extracted/CELL.spice from `signoff extract` and the cell's LEF (build/lef/CELL.lef, or
the kit's sg13g2_stdcell.lef for --kit). Exit 1 with the reason when anything fails.
"""

from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from clockless_bridge.characterise import decks as dk
from clockless_bridge.characterise.flow import CharacteriseError, characterise
from clockless_bridge.characterise.liberty import LibertyError, read_library, write_library
from clockless_bridge.characterise.logic import KIT_CELLS, spec
from clockless_bridge.characterise.model import CORNERS, Library, ModelError
from clockless_bridge.characterise.run import RunError, nproc, pdk_root
from clockless_bridge.characterise.verilog import VerilogError, write_verilog
from clockless_bridge.template import ROOT
from clockless_bridge.tools import ToolError


def kit_lef() -> Path:
    return Path(pdk_root()) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m clockless_bridge.characterise")
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--kit", action="store_true", help="kit cells, for comparison")
    ap.add_argument("-j", type=int, default=nproc(), help="slots of the pool (default: nproc)")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    a = ap.parse_args(argv)
    build = ROOT / "build"
    try:
        specs = [spec(c) for c in a.cells]
        if any((c in KIT_CELLS) != a.kit for c in a.cells):
            raise CharacteriseError("give --kit with kit cells only, and library cells without it")
        unknown = [c for c in a.corners if c not in CORNERS]
        if unknown:
            raise CharacteriseError(f"unknown corner {', '.join(unknown)}: {', '.join(CORNERS)}")
        corners = [CORNERS[c] for c in a.corners]
        out = build / ("char_kit" if a.kit else "char")
        lefs = {c: kit_lef() if a.kit else build / "lef" / f"{c}.lef" for c in a.cells}
        gds = {} if a.kit else {c: build / "gds" / f"{c}.gds" for c in a.cells}
        res = characterise(specs, corners, out, build / "extracted", lefs, a.j, gds,
                           "characterise (kit cells)" if a.kit else "characterise")
        libdir = out if a.kit else build / "lib"
        libdir.mkdir(parents=True, exist_ok=True)
        written = []
        for corner in corners:
            lib = Library(corner, tuple(res.cells[(c.name, corner.name)] for c in specs))
            text = write_library(lib)
            read_library(text, f"{lib.name}.lib as written")     # what is written reads back
            path = libdir / f"{lib.name}.lib"
            path.write_text(text)
            written.append(path)
        if not a.kit and "tt" in a.corners:
            vdir = build / "verilog"
            vdir.mkdir(parents=True, exist_ok=True)
            tt_lib = read_library((libdir / f"{CORNERS['tt'].library_name}.lib").read_text(), "tt Liberty")
            for cell in tt_lib.cells:
                path = vdir / f"{cell.name}.v"
                path.write_text(write_verilog(cell))
                written.append(path)
        summary = {
            "cells": a.cells, "slots": a.j,
            "decks": res.decks, "ngspice_minutes": {k: round(v / 60, 2) for k, v in res.cpu_s.items()},
            "wall_minutes": round(res.wall_s / 60, 2), "max_time_points": res.max_points,
            "limit_time_points": dk.MAX_POINTS,
        }
        (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    except (CharacteriseError, ModelError, RunError, ToolError, LibertyError, VerilogError) as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1
    for corner in corners:
        print(f"characterise: {corner.name}: {res.decks[corner.name]} decks, "
              f"{res.cpu_s[corner.name] / 60:.1f} min of ngspice")
    print(f"characterise: {a.j} slots, {res.wall_s / 60:.1f} min wall, at most {res.max_points} time points a run "
          f"(limit {dk.MAX_POINTS}); wrote {', '.join(str(p.relative_to(ROOT)) for p in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
