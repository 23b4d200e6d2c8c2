"""The characteriser: Liberty at tt and ss and the Verilog models, from the project's own ngspice runs on the
netlists that `signoff extract` writes (build/extracted/CELL.spice).

    python -m clockless_bridge.characterise [CELL ...] [-j N] [--kit]

Parts: logic (functions, states, arcs), decks (ngspice decks), run (pool and output), model (the results),
liberty and verilog (the writers). See flow.py for the order of the runs.
"""
