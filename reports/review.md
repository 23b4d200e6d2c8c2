# Review table

Each finding of the design review of the architecture (round one), each case of the second review, and
each weakness found since, with the test or run that answers it and its state. "pending" names the row of
signoff/pending that holds it.

| id | finding | answered by | state |
|---|---|---|---|
| DR1 | isolation sits on the side that loses power | ISO_NULL_1 built, the 1.2 V clamp of the brief; its entry in spec/cells.md states that it clamps only while VDD is up and that LSUP_DR_1's outputs are then undefined; benches/supply_off.sp, stretch rows supply_off (the pair reads 11: 0 at the bench's read, 2.8 us after VDDH is up; with VDD off longer the pair reads 11 at 125 C) and supply_off_mid_rail (an output between 10 and 90 % of VDDH: 1 at tt and ss 125 C, 1.567 to 1.575 V; .ci/run on a clean clone of 48c2190) | answered for release 1 (stretch rows printed); the VDDH-side clamp is release2:cell:LSUPI_DR_1 |
| DR2 | shifter sized at its easy corner | reports/sizing_LSUP_DR_1.md: sized first at 1.08 V, 3.6 V, -40 C at ss and sf (180 and 190 mV of flip margin, schematic); [[spec]] rows lsup_flip, lsup_delay, lsup_dcd, lsup_static_current at temp -40 and 125 C, VDDH 3.0 and 3.6 V at tt and ss: worst flip margin 170 mV at ss -40 C 3.6 V against 108 mV (spec/cells.md, LSUP_DR_1) | answered; sf and fs on the extracted cell wait for release2:corners |
| DR3 | nothing checks voltages across devices | src/clockless_bridge/device_voltage.py, a command bench of the [[spec]] rows device_voltage (VDDH 3.0 V: worst 0.985) and device_voltage_vddh (3.3 and 3.6 V: 1.151, not met); tests/test_device_voltage.py (a case just past each rating, both orders of the worst, garbled and missing inputs); [[fault]] thin_pmos_vddh fails spec:device_voltage | check and fault: answered; 3.3 and 3.6 V pending clockless_bridge:spec:device_voltage_vddh (W39) |
| DR4 | the hysteresis stream tests races | src/clockless_bridge/hysteresis.py: each step goes through a & b, falling inputs at 0.1 ns, rising at 1.5 ns after the gate has settled, and the reference model steps the same vector (Gate.step); tests test_falling_inputs_go_first_design_review_dr4 (TH34W2_1 from 1 under 0110 to 1000 resets), test_rises_start_after_falls_have_ended; reports/hysteresis.md (`make hysteresis` in .ci/run on a clean clone of e7fa76f): 0 steps differ at tt and ss | answered |
| DR5 | double-height template leaves no place for the 3.3 V well | spec/template.toml section double and its checks (tests/test_template.py); LSUP_DR_1 drawn side by side (spec/cells.md), clean in signoff's drc; signoff's abutment check places it in rows of 7.56 um beside itself and pairs of single-height rows in every flip, no violation on 15 junctions in 7 rows, so no 'tool:' row and no own KLayout run was needed | answered |
| DR6 | CI cannot meet 60 minutes on 2 cores | each stage prints its count and minutes: .ci/run's install and test, and `make`'s views, characterise, hysteresis, route-probe and signoff (the Makefile's stage macro) | answered for the stages built so far: .ci/run on a clean clone of c8278c1 took 3.2 min on 8 cores and 6.6 min under `taskset -c 0,1` (install 0.6 and 0.6, test 0.4 and 0.7, views with extraction 0.8 and 0.7, characterise 1.2 and 3.8, signoff run 0.2 and 0.8 min). A TH22_1 deck costs 0.8 min of ngspice (10 decks, 8.2 min); the architecture's ~120 decks of release 1 at that cost are ~100 min of ngspice, ~50 min on 2 cores: near the bar, measured again as cells land. With three cells, .ci/run on a clean clone of 4641687 took 15.8 min on 8 cores (install 0.4, test 0.6, views 0.6, characterise 12.8, route probe 0.1, signoff 1.1 min); its characterisation is 56 decks and 73.3 min of ngspice, at least 36.7 min on 2 slots, not run on 2 cores in this build. With the hysteresis proof, .ci/run on a clean clone of e7fa76f took 23.1 min on 8 cores (install 0.3, test 0.6, views 0.5, characterise 9.2, hysteresis 10.1, route probe 0.1, signoff 2.3 min); the hysteresis stage is 67.8 min of ngspice and 1.3 min of Icarus, at least 35 min on 2 slots: with characterisation, about 75 min of the two stages on 2 cores, over the 60-minute bar (estimated from these counts, not run under `taskset -c 0,1`). With TH22R_1 and ISO_NULL_1, .ci/run on a clean clone of 4b4053f took 27.5 min on 8 cores (install 0.4, test 1.1, views 0.7, characterise 10.7, hysteresis 11.5, route probe 0.1, signoff 3.0 min): characterisation 108 decks and 83.5 min of ngspice, the streams 79.6 min, about 88 min on 2 cores (estimated, not run). With LSUP_DR_1, .ci/run on a clean clone of d43a1cc: stages 38.4 min on 8 cores (install 0.4, test 1.1, views 0.6, characterise 16.7, hysteresis 12.9, route probe 0.1, signoff 6.6 min): characterisation 130 decks and 131.1 min of ngspice, the streams 86.5 min, 118 min or more on 2 cores (estimated, not run). With every side state over the grid (W44), .ci/run on a clean clone of ae22d94: 28.6 min on 8 cores (install 0.2, test 0.8, views 0.4, characterise 16.6, hysteresis 6.3, route probe 0.0, signoff 3.9 min): characterisation 155 decks and 132.0 min of ngspice, the streams 41.7 min, about 92 min on 2 cores; a clean clone of 3eb37b2 that day, 210.5 and 46.9 min of ngspice, about 136 min (estimated, not run) | pending: release1:budget:two_cores |
| DR7 | characterisation grid unbounded, threads oversubscribed | the characteriser (src/clockless_bridge/characterise): the kit's 7 x 7 grid; one deck per side state, arc and corner holds its 49 points (every side state over the whole grid, not two grid corners: W44); every run's count of time points is checked against 3,000 (tests/test_characterise.py: 3,000 passes, 3,001 fails); one ngspice thread a run, one pool of nproc slots; the `characterise` stage line of .ci/run. `make characterise` on e281bd9: 5 decks a corner, at most 1,556 time points a run, 4.1 min of ngspice a corner, 1.2 min wall on 8 slots | answered |
| DR8 | hold-only windows seen from one start state | a pair is a window with the state under its first vector where that vector holds (after the falling inputs); the covering stream holds every pair: TH22_1 384, TH23_1 5,632, TH34W2_1 94,208, all covered at tt and ss (reports/hysteresis.md); tests test_pairs_of_th22_counted_by_hand, test_coverage_of_a_short_th22_stream_counted_by_hand, test_stream_covers_every_pair_from_the_reset_vector | answered |
| DR9 | fault entries re-run whole checks | `make layout CELLS=...` remakes one cell; each fault names one CHECK:ITEM: th34w2_weight_swap (tests/faults/th34w2_weight_swap.patch, A and B swapped in TH34W2_1's schematic and layout.py) has build `make layout CELLS=TH34W2_1` and fails `logic:TH34W2_1/tt/liberty/Y`; signoff's faults check catches it (20 of 144 steps differ; 60 s in the signoff stage of `.ci/run` on a clean clone of b80125f) | answered for the faults built; the other faults pending: release1:fault:* |
| DR10 | saved stream waveforms fill the disk | inputs, YB and Y only, one sample a step (.options interp), binary raw: TH34W2_1's stream 7.12 MB over 32 runs, printed by the run and checked against 10 MB before it starts (check_size; test_stream_size_limit_just_past, its bytes counted by hand) | answered |
| DR11 | `rebuilt` compares a view with itself | generators write only under build/ (build/gds, build/lef, build/lib, build/verilog); `make views` copies; [[rebuilt]] pairs cells/*/*.lef, lib/*.lib and cells/*/*.v against the built ones | answered for LEF, Liberty and Verilog |
| DR12 | keeper_hold cannot tell a keeper from none | [[spec]] keeper_hold, benches/keeper_hold.sp: 24 hold states held 100 us at ss, worst 0.00111 % of VDD against 10 %; [[fault]] th22_hold_removed caught by spec:keeper_hold at 99.9999 % (signoff run in .ci/run on a clean clone of e7fa76f: 5 of 5 faults caught) | answered; W27 |
| DR13 | the sizing rule doubled every Set and Reset stack | the sizing sweep (reports/sizing_TH22_1.md, `make sizing`: 18 points and the 18-device reference at tt and ss, 4 and 20 fF) and its criterion in spec/cells.md; TH22_1 redrawn at its pick, 14 devices (Set 0.58 um, Reset 1.12 um, one stack each) in 8 sites, 14.515 um2, 1.60 x sg13g2_and2_1 (signoff figures TH22_1.area_um2 and TH22_1_area_per_and2_1; goals check against the lock's 15.12 um2) | answered; the speed cost is W6 |
| DR14 | the drawing model of single-height cells stops at TH22 | TH23_1 drawn with the kit's ways in 12 sites (cells/TH23_1/layout.py) and TH34W2_1 in 15 (cells/TH34W2_1/layout.py): Activ islands at their own heights, contacts on part of a node, vertical Metal1, GatPoly edge wires (three and two), one Metal2 jumper each; `signoff run signoff/clockless_bridge.toml` passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt on both (`.ci/run` on a clean clone of b80125f); the planner of the first model removed | answered; TH34W2_1's width over its target: W19 |
| DR15 | the kit's N-P gap of 0.27 um cannot be drawn under the template's wells | TH23_1 keeps the template's NWell and pSD edges (no in-cell step): its NMOS channels end at 1.29 um or lower, its PMOS channels start at 2.18 um or higher; drc and abutment of TH23_1 in the same run | answered: no step drawn |
| DR16 | GatPoly wires along the rail edges collide with gate end caps | spec/template.toml [edgewire] (0.22-0.35 um and 3.43-3.56 um; passed NMOS from 0.71 um, at most 0.73 um wide; passed PMOS to 3.07 um, at most 1.01 um) with ten checks; tests/test_template.py: each value 5 nm past its rule fails; Cell.edge_wire refuses a passed channel past them (tests/test_primitives.py); TH23_1 draws three such wires, clean in the kit's deck (drc, same run) | answered |
| DR17 | width goals denser than the kit density they came from | TH23_1's first clean draft is 12 sites (18 devices, 1.50 a site), the target; TH34W2_1's is 15 sites (22 devices, 1.47 a site), one over its target of 14 and within ceil(22 / 1.37) = 17; signoff/clockless_bridge.toml records both areas (goals TH23_1.area_um2 at most 21.7728 um2, TH34W2_1.area_um2 at most 27.216 um2) and their ratios to sg13g2_a21o_1 and sg13g2_a221oi_1; the lock's own bounds are set at its review from these drafts | answered for TH23_1 and TH34W2_1; the lock's goals are the lock's |
| DR18 | the Metal2 last way and the pin tracks are stated against tracks the router does not use | `make route-probe CELLS="TH34W2_1 TH23_1 TH22_1"` (reports/route_probe.md): each cell in rows R0 and MX among kit cells, 0 violations and every pin reached by a Via1 under the platform's tracks (make_tracks.tcl: Metal2 0.42 um from the die origin, the verdict) and under the tech LEF's; TH23_1's and TH34W2_1's Metal2 jumpers keep metal2.pin_clear 0.41 um in x from every pin shape (Cell.pin and Cell.metal2_jumper refuse less, tests/test_primitives.py at and 5 nm past it; tests/test_layouts.py) | answered for the cells; the block's tracks wait for ncl_fa1 (release1:block:ncl_fa1) |
| DR19 | the block's Liberty variable is one the platform ignores (ADDITIONAL_LIBS; the platform reads ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS) | ncl_fa1's flow log listing the library's Liberty files at both corners | pending: release1:block:ncl_fa1 |
| DR20 | the platform's power grid does not fit a small block (PDN-0185 at 75.6 um TopMetal1 pitch; ODB-0383 where set_dont_touch comes before global connect) | ncl_fa1 routed with its own pdn script, supplies tied before dont_touch; signoff's routed check (LVS of the block) | pending: release1:block:ncl_fa1 |
| case 1 | stacked or mirrored shifters break NW.b and TGO.e | template checks; the plan's numbers fail them in tests/test_template.py; signoff's abutment check on LSUP_DR_1 (rows of 7.56 um, stacked and side by side, every flip): no violation; a Via1 on the VSS rail first stood 0.04 um from the stacked cell's (V1.b) and moved M1.b above the rail | answered |
| case 2 | ISO raised during traffic repeats a token | rule in spec/cells.md; stop-and-restart case of the handshake bench | pending: review:case2_iso_stop |
| case 3 | the flow may buffer 3.3 V outputs with 1.2 V cells | rule in spec/cells.md; routed-netlist check | pending: review:case3_hv_buffers |
| W1 | the first template put the NMOS band at y = 0.40 um and the PMOS band to 3.38 um, closer than pSD.j and pSD.i (0.30 um) allow; the kit's deck found it on TH22_1 | spec/template.toml checks on pSD.i and pSD.j; tests/test_template.py cases 5 nm past them | answered |
| W2 | two contacts in a node 0.65 um wide are 0.11 um apart (Cnt.b 0.18 um); found by the kit's deck | TH22_1 uses one contact column in such nodes; signoff drc | answered |
| W3 | the first LEF carried no antenna gate or diffusion areas, which the flow's repair_antennas reads | the LEF writer gives ANTENNAGATEAREA of inputs and ANTENNADIFFAREA of outputs from the GDS; tests/test_lef.py compares TH22_1's with a sum over its schematic's devices (14-device gate: 0.2990 and 0.6324 um2; 18-device gate before it: 0.5616 and 0.6324 um2) | answered |
| W4 | the first 8-site draw kept P+ Activ 0.105 um (edge.activ) from the sides, so the pSD that reaches 0.07 um past them enclosed it by 0.175 um (pSD.c 0.18); found by the kit's deck | edge.pactiv = pSD.c - psd.x_ext = 0.11 um in spec/template.toml with its checks; tests/test_template.py: 0.105 um fails pSD.c; tests/test_layouts.py: the Activ of TH22_1, TH23_1 and TH34W2_1 keeps it; signoff drc | answered |
| W5 | the thesis's 12-device TH22 (Hold as (A + B).Y) was the plan's gate, but in one strip its single YB node must be joined across the channel that A, B or m cross | the argument in spec/cells.md (TH22_1) and the sweep's site figure for it (a diffusion break: 9 sites at the least, no plan drawn); TH22_1 is the 14-device gate with Hold as two series pairs | answered by reasoning, no 12-device layout drawn |
| W6 | the 8-site TH22_1 is slower than the 18-device gate by more than the bound first stated (1.10 x): 1.193 x its slower edge at tt 4 fF, 1.184 x at tt 20 fF, 1.176 x at ss 4 fF, 1.174 x at ss 20 fF (schematic netlists); the first review's probe (within 8%) was of the 12-device gate, which reaches 1.081 x | reports/sizing_TH22_1.md, column 'within 1.10' for every point; the criterion in spec/cells.md takes area first for a _1 cell | stated; a faster TH22 is release2:cell:TH22_4 |
| W7 | leakage read from a transient did not settle: 30 ns after the last edge, a hold state of TH22_1 read up to 8 times its operating point (1,055 against 136 pW, tt, A=1 B=0 Y=0, in a run of the characteriser's first pins deck during this build, before e281bd9, against an .op of the same netlist), a slow node charging through subthreshold current | leakage at the DC operating point of every stable state (decks.py); tests/test_characterise.py compares the forced state A=B=1 with a plain .op deck within 1 % | answered |
| W8 | an .op with .nodeset on Y lost the hold state at ss 125 C, where ngspice fell back to gmin stepping (both hold states read Y = 1 in the ss pins deck of a characteriser run during this build, before e281bd9) | .ic on Y for the transient's operating point instead; every copy's output is checked at its rail (within 5 % of VDD) before its edge and at the end, and a copy off its rail fails the run | answered |
| W9 | leakage first counted the supply only; at tt the inputs' gate current is a third of the cell's power with A = B = 1 (77.6 pW from the supply in the first Liberty, 125.4 pW from all sources in signoff's arcs run on it, both during this build, before e281bd9; the committed Liberty gives 125.446 pW) | leakage is the power from the supply and every input; tests/test_characterise.py fails if the inputs are left out | answered |
| W10 | with ngspice's largest step at 50 ps, TH22_1's rise slew at 96.6 ps and 23.4 fF read 118.0 ps against 113.3 ps at a 1 ps fixed step (4 %, most of arcs' 5 %), in tests/test_characterise.py's second-simulation test run during this build, before e281bd9 | largest step 10 ps; tests/test_characterise.py holds delay and slew of both edges within 1 ps or 1 % of a second simulation at 1 ps (the same test's figures at 10 ps, printed in a run during this build: within 0.3 ps) | answered |
| W11 | the kit comparison is unequal: `signoff extract` of a kit cell is C-only, TH22_1's netlist has wire R and C | reports/characterise_TH22_1.md says so in its header; the kit's own tables of sg13g2_and2_1 at 25 C lie 7 to 11 % above this bench's at the two smallest entries, slower input (171.4 against 159.7 ps rising and 155.0 against 142.9 ps falling at 96.6 ps, 23.4 fF) | stated, not closed |
| W12 | the Verilog UDP took two inputs that change in one time step one after the other, in the order the simulator delivered them (TH22 A B 01 -> 10 from 0: 1 with A first, 0 with B first); in the transistors that is a race | the model takes the changes of one time step together: the state every order of them gives, each vector between settling through the statetable, x where two orders differ (TH22 01 -> 10: x); test_verilog.py::test_changes_in_one_time_step, every pair of vectors from state 0 and 1 of a TH22 and a TH23, four ways of driving, 384 and 1536 checks, 0 mismatches (the UDP model: 16 and 72); test_th22_opposite_changes_give_x; test_committed_models_take_changes_together: the committed cells/TH22_1/TH22_1.v, cells/TH23_1/TH23_1.v and cells/TH34W2_1/TH34W2_1.v over every pair from both states, four ways, with and without the specify delays | answered |
| W13 | the single-height template gives six Metal1 levels between the bands (0.94 to 2.64 um at 0.34 um), and only Metal1 carries signals; TH22_1's wiring fits, TH23's and TH34W2's separate Set and Hold networks do not: in the planner's model none of 558, 2,688 and 2,664 TH23 orders and none of 864 TH34W2 orders (Table 7's optimised networks) routes on them | the layout study in spec/cells.md (a planner run during that build, removed since) | answered by DR14: the kit's ways replace the six-level model; TH23_1 drawn (the planner removed) |
| W14 | a pin on the 0.42 um row grid is 0.21 um tall and reaches within 0.135 to 0.175 um of the next Metal1 level, so it needs a free neighbour level; a dense cell can route every net and still have no place for a pin | TH23_1's pins sit where their neighbour levels are free: B's pin at 2.10 um with Y's level lowered to 1.655 um beside it, A's and C's at their drops (spec/cells.md, TH23_1) | answered for TH23_1: every pin shape M1.b clear of the other nets' Metal1 in the kit's deck (drc), every pin reached in the route probe (DR18) |
| W15 | the LEF gave a port all of its net's Metal1, so a router's Via1 could land anywhere on it; with a Metal2 jumper in the cell DR18's clearance cannot hold for a net that crosses under it (TH23_1's Y, A and C do) | the LEF writer gives a port's PIN as its Metal1.pin shapes and the rest of its Metal1 as OBS, as the kit's LEF does (sg13g2_sdfbbp_1's RESET_B); tests/test_lef.py; signoff's lef check on TH22_1 and TH23_1; the route probe reaches every pin | answered |
| W16 | two `make characterise` runs started together write into one build/char: a log held the tail of another run's output, and the parser stopped on it ("measurement q_6_6 appears twice", during this build) | the parser refuses a repeated measurement (it did); nothing stops a second run from starting | stated: run one characterisation a tree |
| W17 | TH23_1's Set and Reset widths are the TH22 sweep's; TH23's own networks (a Reset stack of three) were not swept | spec/cells.md, TH23_1; its figures beside sg13g2_a21o_1 (reports/characterise_TH23_1.md) | stated |
| W18 | the route probe judged "every pin reached" over the pins its summary listed: a project instance whose pin lines were missing passed; and a non-number in a count field stopped the driver with a traceback, writing no verdict (both found by its first tests) | the verdict takes each signal PIN of the cell's LEF in each row, and the summary's count fields are parsed (a non-number is an unparsed line); tests/test_route_probe.py, on a real run's files cut down (tests/cases/route_probe) | answered |
| W19 | TH34W2_1 is 15 sites, one over its 14-site target: each band's strip runs between its network's two odd-degree nodes (VSS and m1, VDD and q0), so the inverter shares no rail node at the end beside Y's column and stands on its own islands past an Activ break; node 10 is 0.80 um for YB's drop between two pads | spec/cells.md, TH34W2_1 (the width accounting); the goal TH34W2_1.area_um2 holds the draft at 27.216 um2 | pending: release1:area:TH34W2_1 |
| W20 | TH34W2_1's Reset is a stack of four at 1.01 um (the widest PMOS an edge wire passes), not the sweep's 1.12 um, and its Set stack B.C.D has three devices; no sweep of its own networks was run | spec/cells.md, TH34W2_1; its figures beside sg13g2_a221oi_1 (reports/characterise_TH34W2_1.md) | stated |
| W21 | the characteriser stopped each run 6 ns after the slowest input ramp: sg13g2_a221oi_1's output rise at ss, 2.5074 ns and 0.3 pF had not reached 80 % ("trig(TARG) out of interval" in `make compare`); 0cfdcb5 stretched every deck to 12 ns, which made `make characterise` of the three cells 17.2 min wall and 96.8 min of ngspice | a kit cell's deck runs 12 ns (KIT_SETTLE_NS), the library's 6 ns (SETTLE_NS), src/clockless_bridge/characterise/decks.py; tests/test_characterise.py holds both stops; `make characterise` on the tree of e8f44df: 12.5 min wall, 73.1 min of ngspice, at most 1,962 time points a run; `make compare` on d95e7e2 runs the kit cells through; a measurement still fails loudly where an edge does not finish | answered; the stop's effect on energy is W24 |
| W22 | an output edge's energy (supply less leakage and the load's C V^2) can be below 0: sg13g2_a221oi_1's rise at ss, 2507.4 ps and 300 fF read -21.3 fJ (reports/characterise_TH34W2_1.md), and `make compare` stopped on the ratio | compare.energy_ratio gives no ratio there and says so in the row; tests/test_compare.py (-21.3, 0 and 0.1 fJ; a figure that is no number stops the report). The -21.3 fJ itself came from an unsettled window (W24): 12 ns after the ramp sg13g2_a221oi_1 still drew 2.9 to 3.1 uA there; under the settle rule it reads 11.1 fJ, ratio 0.64 (`make compare` on the clean tree of d77d913, reports/characterise_TH34W2_1.md) | answered |
| W23 | the fault patch of th34w2_weight_swap applies by line numbers to cells/TH34W2_1/layout.py: an edit that moves those lines makes `patch` fail, which signoff's faults check counts as no catch, so CI fails until the patch is remade | stated here and in the patch's header | stated: remake the patch with each edit of TH34W2_1's pins |
| W24 | an output rise's energy at the grid's last entry depended on the stop: at ss, 2507.4 ps and 300 fF, TH23_1 and TH34W2_1 read 5.4 fJ with the 6 ns stop (`make compare` on d95e7e2) and 7.0 and 7.1 fJ with 12 ns (on 6c7df06). A second simulation found its size: TH34W2_1's rise_power (C) 5.424 fJ in the Liberty of 6a052d9 against 7.18 fJ settled; 6 ns after the ramp the supply still gave the load about 284 nA, which the leakage taken off at the window's end counted | energy only from a settled window (spec/cells.md, Characterisation: energy from a settled window): the supply current over the window's last 0.5 ns within 10 nA of the end state's DC leakage current, or the copy runs again with its stop after the ramp doubled, at most twice, or the run fails naming its deck (flow.unsettled, flow.lengthen; tests in tests/test_characterise.py at 9.99 and 10.01 nA on each side, a missing or non-finite current, the time-point limit, and TH22_1's schematic at ss against a deck stopped four times later, within 2 %, its first window over 15 % below). `make characterise` and `make compare` on the clean tree of d77d913: 9 of 36 grid decks lengthened once (every ss rise in the 300 fF column, 10.0 to 283.7 nA; at most 2.37 nA left), every tt and ss fall figure as before; TH34W2_1's ss rise_power (C, 2507.4 ps, 300 fF) 5.424 fJ before (Liberty of 6a052d9), 7.120 fJ after, against 7.171 fJ in benches/energy_settle/energy_settle.py stopped 48 ns after the ramp (0.7 %); at 1263 ps, 6.583 before, 6.929 after, against 6.976 fJ (0.7 %); a lengthened deck's 20 ps tail within 0.2 % of the deck run whole at 10 ps (test_lengthened_step_keeps_the_energy) | answered at the window's end; its start is W32 |
| W25 | architecture section 11 budgets the hysteresis streams at ~2.5 ms a step and ~94,000 steps for TH34W2_1: measured 14 to 16 ms a step with 8 runs at once (.ci/run on clean clones of e7fa76f and f7998e1), and a covering stream of 127,011 steps for 94,208 pairs (a window seen from 1 needs a Set step or the same held state before it, so the walk repeats windows: 35 % more steps than pairs; the least-cost flow's walk is the shortest closed one) | reports/hysteresis.md: 31.5 and 33.7 min of ngspice for TH34W2_1 at tt and ss, 10.2 min wall on 8 slots; .ci/run prints the hysteresis stage's minutes | stated; on 2 cores CI passes 60 minutes: release1:budget:two_cores |
| W26 | ngspice scans a PWL source's points from the first at each evaluation: a first run of TH34W2_1's 127,011-step stream in one deck (working tree of f45d3a9) had passed 50 min of ngspice at each corner when it was stopped; a 64,000-point PWL whose points all lie before the window makes 100 us of an RC deck 27.0 s against 5.0 s with 2 points (benches/pwl_scan/pwl_scan.py, the smallest case, on the tree of f7998e1); XSPICE filesource and d_source with dac_bridge, tried on a 20,000-step stream of TH22_1 in decks not in the repository, stopped with 'timestep too small' on an inner VDD node | streams run in segments of 4,096 steps, each from the model's state at the step before (.ic on Y and YB), every window and the step into it in one run (segments(); test_segments_tile_the_stream_with_every_window_in_one_run, test_a_run_starts_in_the_state_the_model_gives: from the wrong .ic state three steps differ, from the right none) | answered |
| W27 | without its Hold devices TH22_1 fails keeper_hold only in its Y = 1 states: YB floats to 1.053 V (97.5 % of VDD) where Set's and Reset's leakages balance, near the Y = 0 states' own rail, so those read 7.3 and 5.2 % | spec/cells.md, Hysteresis proof and keeper; the fault is still caught at 99.9999 % | stated |
| W28 | signoff's summary of keeper_hold under th22_hold_removed reads '23 values from 0.00015622 to 100, 1 outside' for 24 printed values of which two, equal at 99.9999 %, are outside (with TH22R_1's four instances: '27 values ... 1 outside' for 28, `make signoff` on the working tree of this change): it counts distinct values; the verdict is right | the deck's echo lines name each instance and its figure | stated: review:signoff_value_count |
| W29 | the keeper-cut faults put the Hold devices' feedback gates on YB, not on a floating net (a floating gate may leave ngspice without an operating point, which would be no catch) | tests/faults/th22_keeper_cut.patch and th22_keeper_cut_layout.patch headers; caught by logic:TH22_1/tt/liberty/Y (9 of 19 steps), the hysteresis run of TH22_1 alone (no pending row for its mismatches), lvs:TH22_1; test_stream_on_the_schematic_agrees_and_a_cut_keeper_does_not | answered |
| W30 | a new user's `make`, the README's main command, did not sign off the library: the Makefile's `CELLS ?= TH22_1` built and characterised TH22_1 alone, so signoff found no GDS of TH23_1 or TH34W2_1 and the rebuilt Liberty lacked two cells (SIGNOFF FAIL with exit 2 on a fresh clone of 6a052d9 with an empty HOME); CI passed only because .ci/run ran its own stages with the configuration's cells | the Makefile's default cells are read from `[library] cells` of signoff/clockless_bridge.toml, and `make` runs views, characterise, hysteresis, route-probe and `signoff run` whole as stages with their minutes; .ci/run calls `make test` and `make` and judges signoff's last line; tests/test_makefile.py: `make cells` equals the configuration's list (read with tomllib), `make -n` names every cell in each build step, CELLS= narrows them, a configuration without a one-line cells list stops make | answered: on a fresh clone of 59d465b with an empty HOME, `make test` 287 passed and 1 listed miss (1.2 min), and `make` ended SIGNOFF OPEN with 13 passed, open: routed (23.3 min; lock not applicable: no lock lay beside that clone); .ci/run on a fresh clone of b20a837 beside the lock, the same two commands, ended SIGNOFF OPEN with 14 passed (lock too), open: routed, in 24.1 min |
| W31 | characterisation printed no line for 18.4 min in .ci/run on a clean clone of 6a052d9 on a loaded machine, and the hysteresis stage none while TH34W2_1's streams ran | run.Progress: runs done of runs planned, a line each time another tenth has finished and at the last, with the last run's deck; the characteriser and the hysteresis proof count every run (lengthened decks added as they are planned), and the hysteresis proof prints its planning and its count before the pool starts; tests in tests/test_characterise.py (25 runs print at 3, 5, 8 ... 25; fewer than ten print each; runs added on the way; a run past the plan fails) | answered |
| W32 | the window's start is not settled where the sequence's last edge lies 4 ns (PREP_NS) before T0: an inner node still draws up to 26 nA at T0 (TH23_1 at ss, B rising from A=1 B=0 C=0 Y=0, 26.4 nA against its start state's 0.65 nA), and the leakage taken off is the mean of the currents at the window's two ends, so the figure reads low: 6.670 against 6.873 fJ at 18.6 ps and 1 fF (3.0 %), 6.988 against 7.156 fJ at 2507.4 ps and 300 fF (2.3 %), with 4 and 24 ns before T0, in a deck with one lengthening on the extracted netlist (decks outside the repository, during this build) | test_energy_does_not_depend_on_the_time_before_t0 (TH22_1's schematic at ss, within 0.5 %: 1.1 % low), a listed miss (xfail, strict); the fix planned: a reference copy in each deck that follows the same sequence without the edge, its charge taken off in place of the leakage | pending: release1:energy_window_start |
| W33 | the characteriser knew one output a cell (model.Cell, the decks' ports, Liberty, Verilog, the comparison), and ISO_NULL_1 has two | model.Output for further outputs; CellSpec.view(output) for the decks, which leave the other output open and unloaded; arcs per output from the inputs that switch it (flow.arc_list); tests/test_cells_release1.py: a two-output Liberty round trip, a garbled second output, the Verilog model on Icarus over every legal vector, deck ports | answered |
| W34 | a dual-rail pair's 11 is no state of use, but the characteriser took every vector: an arc of ISO on Y_T could be picked with A_F = 1, where Y_F switches too and the energy of both outputs lands on one arc | CellSpec.legal "!(A_T&A_F)", the same as signoff's [[cell]] legal: no state, edge or sequence leaves it (logic.stable_states, sequence_to, candidates); test_iso_arcs_per_output_and_no_11_side_state, test_legal_sequences_never_pass_an_illegal_vector | answered |
| W35 | the kit's latch sg13g2_dlhrq_1 does not feed Q back, so a leakage copy's .ic on Q did not set its state: the first run of its pins deck read Q at 0.69 uV where the held state is 1.2 V (tt, D=0 GATE=0 RESET_B=1 Q=1); with its inner nodes set by .ic in every state, the reset states pinned qint against D, and the grid deck of RESET_B falling drew 91 nA more than that leakage copy at every point (both runs `python -m clockless_bridge.characterise --kit sg13g2_dlhrq_1` on the working tree before ad22401) | CellSpec.state_nodes (qint, qint_b) set by .ic only in hold states (a forcing vector sets them itself); test_latch_leakage_copies_set_inner_nodes_only_where_the_state_holds; `make compare` | answered |
| W36 | `make route-probe CELLS=NEW` reads the committed LEF (cells/CELL/CELL.lef), so a new cell is probed only after `make views`: run on the built LEF (`--lef CELL=build/lef/CELL.lef`) while TH22R_1 and ISO_NULL_1 were drawn; in `make` the probe reads the committed views, which signoff's rebuilt check holds equal to the built ones | stated here | stated |
| W37 | TH22R_1's reset NMOS MN8 is a third device in Set's series stack (and in every Hold1.Y path): its rise at tt, 96.6 ps and 23.4 fF, is 235.3 ps against TH22_1's 200.1 ps (1.18 times), though MN8 is 0.74 um, the widest NMOS of a _1 cell | spec/cells.md, TH22R_1 (reports/characterise_TH22R_1.md); a reset at the foot (as sg13g2_dlhrq_1's MN8) is in series all the same; no sweep of MN8's width was run | stated |
| W38 | a double-height cell whose outer VSS rails meet only in the level above: in the extracted netlist rail F's sources reached the VSS port through 5.6 kOhm of substrate, and its tt delays read 0.904 and 0.977 ns against rail T's 0.364 and 0.576 ns (characteriser on the netlist of the second floorplan, runs outside the repository); signoff's LVS passed, as the rails are joined pieces | a Metal2 strap joins the rails inside the cell (cells/LSUP_DR_1/layout.py); every source within 65 Ohm of the port; test_pins_on_tracks_vddh_on_metal2_and_vss_rails_joined | answered |
| W39 | LSUP_DR_1 exceeds the sg13_hv rating at VDDH 3.3 V and above: xb_r undershoots VSS by 0.47 to 0.55 V (the complement's fast fall through MNDB_R's gate), x_r by 0.39 V (the input edge through MND_R, schematic probe); worst 1.151 at 3.6 V, 1.048 to 1.068 at 3.3 V (.ci/run on a clean clone of 48c2190); the kit's sg13g2_LevelUp, the same circuit, 1.157 (a run of the check on its CDL, outside the repository) | spec rows device_voltage (3.0 V, met) and device_voltage_vddh (3.3, 3.6 V); a schematic probe: MNI 0.15 / 0.3 um keeps xb_r within 0.04 V of VSS with no delay cost; x_r needs the cascode of architecture section 3 | pending: clockless_bridge:spec:device_voltage_vddh |
| W40 | the first floorplan of LSUP_DR_1 put every thick-oxide NMOS in one row of short fingers under the 3.3 V NWell (at most 0.75 um, double.hvn_w_max): 30 sites | the second floorplan adds tall fingers right of the well's NW.d1 halo: 25 sites; spec/cells.md gives why 19 sites cannot hold this well | pending: release1:area:LSUP_DR_1 |
| W41 | the shifter's tt delay goal (0.25 ns) is beyond the circuit at its cold-corner sizes: 0.364 / 0.577 ns at the Liberty's entry (1, 1) | reports/sizing_LSUP_DR_1.md (19 points, none under 0.436 ns on the slower edge) | pending: release1:goal:lsup_tt_delay |
| W42 | the route probe places CoreSite rows only, so a double-height cell's pins are not probed before the block | Makefile DOUBLE_CELLS, tests/test_makefile.py (test_route_probe_leaves_out_a_double_height_cell_only) | pending: release1:route_probe:LSUP_DR_1 |
| W43 | the sizing sweep simulates one rail of the schematic without wiring: extracted delays are up to 28 % slower (ss 125 C 3.0 V fall 0.993 ns against 0.777 ns) and the flip margin 10 mV less on rail F at ss -40 C 3.6 V | the spec rows run on the extracted netlist at every point | stated |
| W44 | Liberty tables followed one side state an arc, picked at two grid corners, at a 10 ps step: TH34W2_1 D rise at ss 11.7 % fast | each entry its slowest side state; chgtol 1e-17, trtol 1; rows side_states_* | answered |
| W45 | LSUP_DR_1 with VDD off was said never to read 11; the bench reads 2.8 us after VDDH is up, and at 125 C both outputs reach VDDH later | spec/cells.md, LSUP_DR_1: the supply_off row and bullet; row DR1 | stated |
