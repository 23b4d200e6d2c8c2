"""Write build/gds/CELL.gds for each named cell from cells/CELL/layout.py.

    python -m clockless_bridge.layout.build [--out build/gds] CELL [CELL ...]

One process for all cells, so that gdsfactory and the kit's layer map load once.
"""

from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

from clockless_bridge.layout import LayoutError
from clockless_bridge.template import ROOT, Template, TemplateError


def load_generator(cell: str):
    path = ROOT / "cells" / cell / "layout.py"
    if not path.is_file():
        raise LayoutError(f"no layout generator {path}")
    spec = importlib.util.spec_from_file_location(f"layout_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if getattr(mod, "NAME", None) != cell:
        raise LayoutError(f"{path}: NAME is {getattr(mod, 'NAME', None)!r}, not {cell!r}")
    return mod


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"))
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        t = Template()
        for cell in a.cells:
            c = load_generator(cell).build(t)
            path = c.write_gds(Path(a.out) / f"{cell}.gds")
            print(f"layout: {cell}: {c.width / 1000:.2f} x {c.height / 1000:.2f} um, {len(c.boxes)} boxes -> {path}")
    except (LayoutError, TemplateError) as e:
        print(f"layout: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
