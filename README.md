# clockless-bridge

A standard-cell library for IHP SG13G2 that sits beside the kit's sg13g2_stdcell and gives NCL (Null
Convention Logic) designers what the kit lacks: static threshold gates with hysteresis (TH_mn,
TH_mnW_w), NCL registers with reset, a dual-rail isolation cell and double-height dual-rail level
shifters from the 1.2 V core to 3.3 V logic, from -40 C to 125 C and on to 150 C, proven in a routed
block. It is for physical-design teams who place NCL logic in rows of kit cells.

The plan is the architecture and its design review (shared with the project); the cell template is
spec/template.md, the cells spec/cells.md, the open items signoff/pending.

State: TH22_1 (static C-element, 14 devices in 8 sites, Set and Reset widths from the sizing sweep in
reports/sizing_TH22_1.md), TH23_1 (2 of 3 with hysteresis, 18 devices in 12 sites), TH34W2_1 (3 of 4 with A
of weight 2, the full adder's sum gate, 22 devices in 15 sites, one over its 14-site goal: a row of
signoff/pending), TH22R_1 (TH22 that resets to NULL while RESET_B = 0, the register gate, 16 devices in 9
sites), ISO_NULL_1 (the dual-rail NULL clamp, Y_T = A_T & !ISO and Y_F = A_F & !ISO, 14 devices in 10 sites)
and LSUP_DR_1 (the double-height dual-rail up-shifter from VDD 1.2 V to VDDH 3.3 V, 16 devices in 25 sites
of its own SITE CoreSiteDbl, lef/clockless_bridge_sites.lef) are drawn and characterised; TH23_1 and
TH34W2_1 use the kit's wiring ways and one Metal2 jumper each (architecture section 4). All six pass
signoff's drc, abutment (with kit cells, every flip; the shifter in rows of 7.56 um beside single-height
rows and stacked), lvs, pex (with wire resistance), lef, original, liberty, logic (tt and ss), arcs, rebuilt
and goals; TH34W2_1, TH23_1 and ISO_NULL_1 the side_states rows (every legal side state of named Liberty
entries simulated again, the slowest within 5 % or 2 ps); the four gates the keeper_hold row (every hold
state held 100 us at ss), and the shifter its rows of flip margin, delay, duty-cycle distortion, static
current and device voltages at -40 and 125 C with VDDH 3.0 and 3.6 V, except the device voltages at VDDH 3.3
and 3.6 V (a row of signoff/pending: coupling takes inner nodes up to 0.55 V past the rails). The route
probe reaches every pin of the five single-height cells. The hysteresis proof (`make hysteresis`,
reports/hysteresis.md) finds the four gates' Verilog models and extracted netlists at tt and ss equal to the
reference model on every pair of its covering streams (TH22R_1 with RESET_B as a third input). Eight faults
are caught: TH34W2_1's weight-2 input swapped, TH22_1's keeper cut (by logic and by the hysteresis run), the
cut in the layout alone (by lvs), its Hold devices removed (by keeper_hold), ISO_NULL_1's enable sense
inverted (by logic), LSUP_DR_1's 3.3 V NWell merged into its 1.2 V band (by lvs) and a thin PMOS in its VDDH
inverters (by the device-voltage row). The run ends SIGNOFF OPEN on its routed check (no block is placed and
routed yet) and the shifter's device voltages at VDDH 3.3 and 3.6 V. The block ncl_fa1 and the studies are
rows of signoff/pending.

## Two commands

    make          # builds, proves and signs off every cell of the signoff configuration
    make test     # runs the tests of the project's own code (pytest)

`make` takes every cell that `[library] cells` of signoff/clockless_bridge.toml names (`make cells` prints
them; tests/test_makefile.py holds the Makefile's default equal to that list) through five stages, each
printed as `== stage NAME: COUNT` and closed with its minutes: views (layout, LEF, extraction by `signoff
extract`), characterise (Liberty and Verilog under build/), hysteresis (the proof, report under
build/hysteresis), route-probe (report under build/route_probe), and signoff, which runs `signoff run
signoff/clockless_bridge.toml` whole and keeps its output in build/signoff.out. Nothing committed is
written. Long stages print runs done of runs planned at least every tenth of the way. `make CELLS="TH22_1"`
narrows the build stages while working; signoff still judges every cell of the configuration. On 8 cores
`make` takes 27 to 40 minutes for the six cells: in .ci/run on a fresh clone of ae22d94 with an empty
HOME, views 0.4, characterise 16.6 (155 decks, 132.0 min of ngspice), hysteresis 6.3, route-probe 0.0 and
signoff 3.9 min, 27.2 min in all, after `make test` in 0.8 min. A fresh clone of 3eb37b2 on the same
machine earlier that day took 26.5 min to characterise (210.5 min of ngspice) and 40.7 min for .ci/run.

Sign-off is the machine's `signoff` command, which the project needs on PATH; `make`'s last line is its
last line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is listed
in signoff/pending with its reason; no release is cut while that list holds a row. .ci/run installs what
it uses, then runs `make test` and `make`, prints signoff/pending and judges signoff's last line.

Other targets: `make setup` (the venv), `make layout CELLS="TH22_1"` (GDS of the named cells only),
`make lef`, `make views` (copies the LEF just built to cells/CELL/CELL.lef: run it and commit the result
after a layout change; `make` never copies, so a stale committed view fails signoff's rebuilt check),
`make extract` (build/extracted/CELL.spice by `signoff extract`), `make characterise` (Liberty and
Verilog from ngspice runs on the extracted netlists, written under build/lib and build/verilog; `make
views` copies them to lib/ and cells/CELL/CELL.v), `make compare` (after `make characterise`: the same
benches on each built cell's nearest kit cell, the Makefile's PAIRS (CELL:KIT, or CELL:KIT:N where N kit
cells stand for one cell: ISO_NULL_1 beside two sg13g2_and2_1), one report reports/characterise_CELL.md a pair), `make signoff` (`signoff run` whole on what is built; builds nothing), `make spec`
(spec/template.md from spec/template.toml), `make sizing` (the TH22 sizing sweep: ngspice runs under
build/sizing, one thread a run; writes reports/sizing_TH22_1.md, which names its commit, runs and wall
time), `make route-probe CELLS="TH34W2_1 TH23_1 TH22_1 TH22R_1 ISO_NULL_1"` (OpenROAD places the cells in rows R0 and MX among
sg13g2_inv_1 and sg13g2_and2_1 and routes every pin from Metal2 under the platform's and the tech LEF's
tracks, under build/route_probe; passes only with 0 detailed_route violations, no open net and every pin
reached; writes reports/route_probe.md, or ROUTE_PROBE_REPORT=; a double-height cell is named and not
probed: the block routes it), `make hysteresis` (after `make extract`:
the hysteresis proof of every gate, or of CELLS=, on the Verilog models and the extracted netlists, under
build/hysteresis; writes reports/hysteresis.md, or HYSTERESIS_REPORT=).

## Tools it needs

- `signoff`, the project's sign-off (on PATH; never edited or wrapped by the project).
- KLayout (the kit's DRC deck, and the klayout Python module for the LEF writer), OpenROAD (the route
  probe, on the platform ihp-sg13g2 of OpenROAD-flow-scripts under $FLOW_HOME), Magic and Netgen
  (extraction and LVS, run by signoff), ngspice 45 (characterisation, benches, the hysteresis streams),
  Icarus Verilog 13 (the tests of the Verilog models and the hysteresis proof).
- The kit ihp-sg13g2 under $PDK_ROOT.
- The image's pyenv Python 3.12.1 (/root/.pyenv/versions/3.12.1); `make setup` makes build/venv with uv
  and installs the pinned packages of pyproject.toml: gdsfactory 9.51.0, gplugins[sax] 2.1.5, networkx
  3.7 (the hysteresis proof's covering stream), pdk-schema 0.3.0, scikit-rf 1.13.0, pytest 9.2.0, then
  ihp-gdsfactory 2.0.1 with --no-deps. The layout generators
  draw with gdsfactory on ihp-gdsfactory's layer map.
- A missing tool stops the build with its name and what it is for (src/clockless_bridge/tools.py).

## Layout

    spec/template.toml     the template's numbers, each with its source or a check against a layout rule
    spec/template.md       generated from it
    spec/cells.md          function, pins, sizes and their reasons, nearest kit cell
    cells/CELL/            CELL.cdl (schematic, written from the circuit), layout.py, CELL.lef and CELL.v (copied)
    lib/                   Liberty at tt (27 C, 1.20 V, VDDH 3.30 V) and ss (125 C, 1.08 V, VDDH 3.00 V), copied
                           from build/lib; pg_pins VDD, VSS (and VDDH of the shifter) and a voltage_map
    lef/                   clockless_bridge_sites.lef: SITE CoreSiteDbl (0.48 x 7.56 um) of the double-height cells
    src/clockless_bridge/  template reader, layout primitives, LEF writer, sizing sweep, tool check,
                           characterise/ (the characteriser: decks, runner, Liberty and Verilog writers),
                           hysteresis.py (the hysteresis proof: reference model, covering streams, comparators),
                           side_states.py (the side_states rows: every legal side state of named Liberty entries
                           simulated again at a 0.5 ps step, a command bench)
    benches/sizing/        the sizing sweep's deck and its 18-device reference netlist
    benches/keeper_hold.sp the keeper_hold row's deck: every hold state of every gate held 100 us
    benches/lsup_*.sp      LSUP_DR_1's rows: flip margin, delay, duty-cycle distortion, static current;
                           benches/supply_off.sp its outputs with VDD off (stretch rows); the device-voltage
                           row runs src/clockless_bridge/device_voltage.py as a command bench
    benches/sizing/        also LSUP_DR_1's sizing sweep (lsup_sweep.py, reports/sizing_LSUP_DR_1.md)
    benches/pwl_scan/      the smallest case of ngspice's PWL scan, which made the hysteresis streams run in segments
    benches/energy_settle/ a second simulation of TH34W2_1's ss rise energy at stops 6 to 48 ns after the ramp
    benches/route_probe/   the routing probe: OpenROAD Tcl and its runner
    signoff/               clockless_bridge.limits.toml (locked, a copy of the lock: corners and area goals),
                           clockless_bridge.toml, pending
    tests/                 pytest; cases/ own inputs, fixtures/ files taken from elsewhere, faults/ patches
    doc/, reports/         design review cases, review table, sizing and characterisation reports
    .ci/run                install, then `make test` and `make`, print the open list, judge the last line

Generated files never committed: build/ (GDS, LEF as built, extraction, signoff's run folders).

## Hysteresis proof

`make hysteresis` (src/clockless_bridge/hysteresis.py; spec/cells.md, Hysteresis proof and keeper) checks
each gate against a reference model built from its weights and threshold: on its Verilog model in Icarus,
every sequence of 1 to 4 input vectors from both start states; on build/extracted/CELL.spice in ngspice at
tt and ss, a covering stream in which every window of 4 vectors occurs, from both states where its first
vector holds (inputs that fall first, those that rise after the gate settles). Streams run in segments of
4,096 steps, one ngspice thread each, in one pool of nproc slots (J= fewer); only the inputs, YB and Y are
saved, one sample a step. A mismatch or an uncovered pair must stand in signoff/pending as
release1:hysteresis:CELL:CORNER; the run fails on one without its row, on a row with nothing under it, and on
anything it can't run or read.

## Characterisation

`make characterise` runs ngspice 45 on build/extracted/CELL.spice (`signoff extract`, wire R and C), with
the kit's cornerMOSlv.lib and cornerMOShv.lib at the locked corners: mos_tt at 27 C and 1.20 V, mos_ss
at 125 C and 1.08 V. Thresholds and units are the kit's Liberty's: delays 50 % to 50 % of VDD, slews 20
to 80 %, ns, pF, pJ, pW. The grid is the kit's 7 x 7 (slews 18.6 to 2507.4 ps, loads 1 to 300 fF), so
tables compare point for point with sg13g2_stdcell; inputs are straight ramps. The shifter's outputs swing
to VDDH (tt 3.30 V, ss 3.00 V): its delays run from 50 % of VDD to 50 % of VDDH, its slews are 20 to 80 %
of VDDH, and its energy and leakage sum both supplies (spec/cells.md, Characterisation).

- Arcs: each input rising as the last to complete Set and falling as the last to leave Hold1. Every
  side state that an arc allows runs over the whole grid. Each entry holds the delay of the side state
  that is slowest at that entry, and that side state's slew and energy, so the slowest side state can
  change across a table. The comment of each timing group names the side state of every entry.
- Decks: one deck per side state, arc and corner holds all 49 grid points as copies of the cell, each
  with its own supply, so the models load once. A pins deck a corner holds input capacitance (charge over
  swing at 96.6 ps and 23.4 fF, from every stable state) and leakage. Leakage is the power from the supply
  and the inputs at the DC operating point of every stable state.
- Time step: tran's largest step is 10 ps, with a charge tolerance of 1e-17 C and trtol 1, so that the
  step shortens on the fastest output edges (ngspice's default charge tolerance is more than a 1 fF
  load's whole swing). tests/test_characterise.py holds TH22_1's schematic at the fastest entry within
  0.3 ps of a 0.25 ps fixed step, and the side_states rows hold named entries of the committed Liberty
  within 5 % or 2 ps of a 0.5 ps step on the extracted cells.
- Run rules: one ngspice thread a run, one run folder a deck, one pool of nproc slots (J= fewer), at
  most 3,000 time points a run (checked on every run), no random draw. build/char/runs.txt lists the
  runs as one shell command a line, so GNU parallel or a Slurm array can run them unchanged.
- Energy only from a settled window: a copy whose supply current over the window's last 0.5 ns is more
  than 10 nA from its end state's DC leakage current runs again in a deck of its own whose stop after the
  ramp is twice as long, at most twice, or the run fails with its deck named (spec/cells.md,
  Characterisation: energy from a settled window). `make compare` runs the kit cells under the same rule.
- Progress: runs done of runs planned, at least every tenth of the way, with the last run's deck.
- Outputs: build/char/summary.json gives decks and ngspice minutes per corner. The Liberty files are
  statetable cells with Y on the internal node IQ. Each Verilog model holds IQ in the module (inputs that
  change in one time step change together; x where their orders race, spec/cells.md) with specify delays from
  the tt Liberty at entry (1, 1): 96.6 ps, 23.4 fF.
