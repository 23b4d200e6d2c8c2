"""Stop with a clear message when a tool the build needs is not on PATH.

    python3 src/clockless_bridge/tools.py signoff klayout magic ngspice

Runs with any Python 3 (no imports beyond the standard library), so .ci/run can call it before the venv exists.
"""

from __future__ import annotations

import shutil
import sys

NEEDED_FOR = {
    "signoff": "the project's sign-off (signoff run signoff/clockless_bridge.toml)",
    "klayout": "the kit's DRC deck, run by signoff",
    "magic": "extraction for LVS and parasitics, run by signoff",
    "netgen": "LVS, run by signoff",
    "ngspice": "characterisation and the specification's benches",
    "iverilog": "the Verilog models' tests",
    "openroad": "the route probe (make route-probe)",
    "make": "the build",
}


class ToolError(Exception):
    pass


def require(names: list[str], path: str | None = None) -> dict[str, str]:
    """Paths of the named tools; ToolError naming every missing one and what it is for."""
    found, missing = {}, []
    for n in names:
        p = shutil.which(n, path=path)
        if p is None:
            missing.append(n)
        else:
            found[n] = p
    if missing:
        lines = [f"missing tool: {n} (needed for {NEEDED_FOR.get(n, 'the build')})" for n in missing]
        raise ToolError("\n".join(lines))
    return found


def main(argv: list[str] | None = None) -> int:
    names = sys.argv[1:] if argv is None else argv
    if not names:
        print("usage: tools.py TOOL [TOOL ...]", file=sys.stderr)
        return 2
    try:
        found = require(names)
    except ToolError as e:
        print(e, file=sys.stderr)
        return 1
    print("tools: " + ", ".join(f"{n} ({p})" for n, p in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
