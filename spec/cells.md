# Cells of release 1

Function, pins, sizes with their reasons, and the nearest kit cell of each cell. Template numbers are in
spec/template.md (generated from spec/template.toml). Rules are those of "SG13G2 Layout Rules" Rev. 0.4;
the thesis is "Null Convention Logic Circuits for Asynchronous Computer Architecture".

Built: TH22_1, TH23_1, TH34W2_1, TH22R_1, ISO_NULL_1 and LSUP_DR_1.

## Sizing rules of every static NCL gate

- Output inverter of a _1 cell = sg13g2_inv_1: NMOS 0.74 um, PMOS 1.12 um, L 0.13 um (architecture
  section 3).
- Set and Reset drive only the inner node YB, as the first stage of the kit's two-stage cells does: each
  is one series stack, never parallel copies at _1, at widths from the committed sizing sweep
  (reports/sizing_TH22_1.md, `make sizing`) between the kit's first-stage widths and the inverter's:
  Set NMOS 0.42 to 0.74 um, Reset PMOS 0.60 to 1.12 um. The first rule (each path no weaker than one
  0.74 / 1.12 um device, so two parallel stacks) made TH22_1 18 devices in 10 sites (design review DR13).
- Criterion of the sweep, for every static gate: among the points whose strip has a drawn plan, the least
  sites; then the least worst slower edge (the greatest ratio of max(rise, fall) delay to the 18-device
  reference's over 4 fF and 20 fF at tt 27 C and ss 125 C); then the least energy a cycle at tt, 4 fF.
  The bound stated first, a slower edge at most 1.10 x the reference's, is met by no point of 8 sites
  (best: 1.193 x); the sweep reports it for every point. A _1 cell takes the area goal first; a faster
  TH22 is TH22_4 (release 2).
- Hold1 and Hold0 devices only keep a state that Set or Reset made. Hold0 is the complement of Set and
  Hold1 that of Reset, so a Hold network never conducts against the opposite Set or Reset network; they
  fight nothing and take the least width that holds a contact, hold.w = Cnt.a + 2 Cnt.c = 0.30 um.
  Whether that holds a state for 100 us at ss 125 C is the keeper_hold row (below): it does, within
  0.0011 % of VDD.
- Gate length 0.13 um (Gat.a1, Gat.a2) for every sg13_lv device.
- P+ Activ keeps edge.pactiv = pSD.c - psd.x_ext = 0.11 um from each side (spec/template.md): the kit's deck
  found 0.105 um (edge.activ, half of Act.b) short of pSD.c on the first 8-site draw.

## Verilog model: inputs that change together

The Verilog model of a statetable cell takes the inputs that change in one simulation time step
together, whatever order and delta cycles the simulator delivers them in. From the state s and the
input vector u at the end of the last time step with a change, the new vector v gives the state that
every order of the changed inputs agrees on, each vector between u and v settling through the
statetable; where two orders differ it gives x. One input change gives the statetable row, as before.
TH22, A B 01 -> 10 from Y = 0: the order A first passes 11 and sets (Y = 1), B first passes 00 and resets
(Y = 0), so the model gives x; the same for 10 -> 01 and from Y = 1. Liberty's statetable reads the final
vector, row "H L : - : N", and holds (Y = 0 from 0, 1 from 1); the hysteresis rule of falling inputs
first would reset (Y = 0 from either). The earlier model, a sequential UDP, gave 1 with A delivered first and 0 with B first (Icarus
Verilog 13.0, blocking assignments in the two orders). Test test_changes_in_one_time_step: every pair
(u, v) from state 0 and 1, 32 cases for TH22 and 128 for TH23, each driven four ways (blocking
assignments first input first, last input first, one always block per input, one continuous assign per
input), 384 and 1536 checks, 0 mismatches; the earlier model had 16 and 72 mismatches on the same
checks (Icarus Verilog 13.0; the earlier model's count from a run on a copy during this build). The committed
models of TH22_1, TH23_1 and TH34W2_1 pass the same cases from their own statetables, with and without their
specify delays (test_committed_models_take_changes_together, 6 cases, TH34W2_1's 512 pairs of vectors
driven four ways; tests/test_verilog.py passes whole, 33 cases, in `make test` of `.ci/run` on a clean
clone of 91592f8). Sign-off's logic item drives one
input at a time: TH22_1 tt and ss, Liberty and Verilog, 19 steps agree each (signoff run --only logic).

## Hysteresis proof and keeper

The proof of architecture section 7: each gate changes only when Set completes, keeps its state until every
input has left Hold1, and holds it. `make hysteresis` (src/clockless_bridge/hysteresis.py), run by .ci/run;
figures from reports/hysteresis.md.

- Reference model: each gate from its weights and threshold (GATES; RESET_B = 0 forces 0, SET_B = 0 forces
  1), never from the Verilog. A test holds it equal to the characteriser's statetables on every vector and
  state.
- A step goes from vector a to b through a & b: inputs that fall change first, those that rise after the
  gate has settled (design review DR4). TH34W2_1 holding 1 under 0110, next 1000, passes 0000 and resets.
- A pair is a window of 4 vectors and, where its first vector holds, the state under it: the state after
  the falling inputs, so a hold vector reached through 0000 counts as seen from 0 only (DR8). Pairs needed:
  V^4 + H V^3 for V vectors of which H hold: TH22_1 256 + 128 = 384, TH23_1 4,096 + 1,536 = 5,632,
  TH34W2_1 65,536 + 28,672 = 94,208, TH22R_1 (RESET_B a third input: 8 vectors, 2 hold, 01 and 10 with
  RESET_B at 1) 4,096 + 1,024 = 5,120.
- Verilog: from each start state (a forcing vector: inputs all 0 or all 1) every sequence of 4 vectors,
  its prefixes the sequences of 1 to 3: 2 V^4 runs of 5 steps, falls then rises 2 ns apart, Y read at each
  step's end, Icarus with -gspecify. TH34W2_1: 131,072 runs, 655,360 steps, 76 s.
- ngspice: one covering stream a gate on build/extracted/CELL.spice at tt and at ss. Step 3 ns: falls at
  0.1 ns, rises at 1.5 ns (1.24 ns after the falls end; the slowest fall at this entry is TH34W2_1's at ss,
  568.7 ps), slew 96.6 ps, load 23.4 fF (the entry at which the Verilog delays are taken); Y read at the
  step's end, 0 below 10 % and 1 above 90 % of VDD, anything between a mismatch. Every input is read back
  at each sample too: one that does not read as planned stops the run.
- The stream is a closed walk from the reset vector over the graph whose nodes are the last three vectors
  with the state under the first where it holds, each edge one pair. A window seen from 1 needs a Set step
  or the same held state before it, so some windows repeat: a least-cost flow (network simplex) adds the
  fewest. TH22_1 567 steps (1.48 a pair), TH23_1 7,729 (1.37), TH34W2_1 127,011 (1.35), TH22R_1 7,959
  (1.55), against architecture section 11's ~300, ~5,000, ~94,000 and "about as many as TH23", which
  counted each pair once.
- ngspice scans a PWL source's points from the first at every evaluation: a 64,000-point PWL whose points
  all lie before the run's window makes 100 us of an RC deck 27.0 s against 5.0 s with 2 points
  (benches/pwl_scan/pwl_scan.py, its smallest case, on the tree of f7998e1). A first run of TH34W2_1's whole
  stream in one deck (working tree of f45d3a9) had passed 50 min of ngspice at each corner when it was
  stopped; its 32 segments take 29 to 34 min. A stream runs in segments of 4,096 steps instead, each from the
  operating point of the step before it in the model's state (.ic on Y and YB), on to the last window that
  starts in it, all in one pool with one ngspice thread a run. Every window and the step into it lie in
  one run.
- Saved: time, the inputs, YB and Y, one sample a step (.options interp), as ngspice binary raw, 8 bytes a
  value: TH34W2_1's stream 7.12 MB over its 32 runs, under DR10's 10 MB. wrdata's text at the 7 digits the
  time needs would be 12.6 MB.
- Result (reports/hysteresis.md: `make hysteresis J=4` on the clean tree of a05c804, 23.7 min wall on 4
  slots beside `make compare J=4`): every pair covered at both corners, no step differs; the Verilog models
  of the four gates agree on every sequence. ngspice time a stream: TH22_1 0.1 min, TH23_1 1.8 and
  1.6 min, TH22R_1 1.6 and 1.4 min, TH34W2_1 41.0 min at tt and 38.1 at ss (19 ms a step with 8 runs of
  two programs at once). On 8 slots alone, .ci/run on clean clones of e7fa76f and f7998e1: 10.2 min
  wall, TH34W2_1 31.5 and 33.7 min, 14 to 16 ms a step, where architecture section 11 assumed 2.5 ms.
- A mismatch or an uncovered pair is a row release1:hysteresis:CELL:CORNER (or :verilog) of
  signoff/pending; the run fails where one has no row, or a row has nothing under it.

keeper_hold ([[spec]] row, benches/keeper_hold.sp, ss only: architecture section 3 names ss, 1.08 V,
125 C): each of the 28 hold states (TH22_1 2 vectors, TH23_1 3, TH34W2_1 7, TH22R_1 2 with RESET_B at 1,
each with Y = 0 and 1) reached without a race and held 100 us; droop_pct = 100 max(|YB - rail|, |Y - rail|) / VDD from 100 ns
after the edge to the end, at most 10. Figures of the signoff run in .ci/run on a clean clone of f7998e1
(its run log of keeper_hold at ss): worst 0.00111 % (TH23_1, 100, Y = 0), Y at most 6.4e-5 %; TH22_1, 10,
Y = 1: YB 0.000431 % of 1.08 V = 4.65 uV. TH22R_1 (`make signoff` on the working tree that became ad22401,
the same worst): at most 0.000801 % (01, Y = 1, YB); its Y = 0 states 0.000204 %. Hand check in the deck, from DC operating points of the extracted
TH22_1 with YB held by a source (decks not in the repository, tree of f45d3a9 with this change): YB =
0.596 nA / 0.128 mS = 4.66 uV; without the Hold devices YB (5.9 fF, 0.41 nA) loses 10 % in 2.4 us by hand,
2.27 us in a transient of the same decks. With the Hold devices removed (the fault th22_hold_removed; the
faults check's copy in the same run), YB of the Y = 1 states drifts to 97.5 % of VDD (1.053 V), where
Set's and Reset's leakages balance, so the row fails at 99.9999 %; the Y = 0 states read 7.3 and 5.2 %,
under the limit: YB starts above VDD after the rising input and drifts down towards the same 1.053 V,
near their own rail.

## Characterisation: side states

Every side state that an arc allows runs over the whole grid, in a deck of its own. At each entry the
Liberty holds the delay of the side state that is slowest there, with that side state's slew and energy, and
the comment of each timing group names the side state of every entry. The slowest side state changes across
a table. With a slow ramp into a light load the input's trip point sets the delay, so the side state whose
Hold0 path keeps YB up until the last input passes its threshold trips later: TH34W2_1's D rise in the ss
Liberty of 2a8fc16 follows B = C = 1 up to 329.4 ps and A = 1 from 1263 ps (and at 640.8 ps into 1 fF). The
decks run at a 10 ps largest step with a charge tolerance of 1e-17 C and trtol 1 (decks.TRAN_OPTIONS), so
that the step shortens on the fastest output edges. This takes 53 grid decks a corner where one side state
an arc took 36.

The side_states rows (src/clockless_bridge/side_states.py) hold named entries of the committed Liberty. A
command bench of decks of its own, written apart from the characteriser's, simulates every legal side state
of the entry on the extracted cell at a 0.5 ps largest step, each set up 10 ns before its edge. The figure
is the Liberty's error over the bound (5 % or 2 ps of ngspice, whichever is greater), for the delay against
the slowest side state's and for the transition against that side state's slew. Worst figures at tt and
ss, from `make signoff` of .ci/run on a clean clone of ae22d94:

| row | entries | limit | worst | where |
|---|---|---|---|---|
| side_states_th34w2 | D rise, 2507.4 and 18.6 ps, 1 fF (two side states) | at most 1 | 0.080 | ss, 2507.4 ps, transition |
| side_states_th23 | A rise, 2507.4 ps, 1 fF (two side states) | at most 1 | 0.028 | ss, transition |
| side_states_iso | A_T to Y_T, both edges, 18.6 ps, 1 fF (one side state) | at most 1 | 0.196 | ss, fall transition |

In the same runs the Liberty's delays lie within 0.2 % of the check's (TH34W2_1 at ss, 2507.4 ps: 765.10
against 766.67 ps from A = 1, where B = C = 1 gives 685.79 ps).

## Characterisation: energy from a settled window

An output edge's energy (rise_power, fall_power) is the supply's charge over the window from T0 to its end,
times VDD, less the leakage (the mean of the supply currents over 0.5 ns before T0 and over the window's
last 0.5 ns, times the window) and, on a rise, the load's C VDD^2 (src/clockless_bridge/characterise/flow.py,
arc_figures). A figure is taken only from a window that has settled:

- Bound: over the window's last 0.5 ns each copy's supply current lies within 10 nA (decks.SETTLE_A) of its
  end state's supply current at the DC operating point, the pins deck's leakage copy of that state (same
  cell, corner and netlist).
- Why a current: a current dI still flowing at the end moves the figure by about dI x VDD x (window / 2 +
  tau), half the window because the leakage taken off is the mean of the two ends, and tau for the charge
  still to come. TH34W2_1 at ss, C rising at 2507.4 ps into 300 fF, had 283.7 nA left 6 ns after the ramp and
  read 5.424 fJ against 7.120 fJ settled, 6.0 fJ a uA: at 10 nA that is 0.06 fJ, 0.8 % of the figure. A bound
  on the output voltage cannot serve: 1 % of VDD on 300 fF is 3.5 fJ, half the figure.
- Why not tighter: after an edge some inner nodes drift on subthreshold current (review row W7). With no
  load, 10 ns after the slowest ramp, TH34W2_1's C fall still drew 7.16 nA over its end state's 0.53 nA at
  ss and 5.89 nA over 0.15 nA at tt (`make characterise` of the three cells on the working tree of 6a052d9
  with this check; the first windows of the run on d77d913 below are the same decks). A drift of 7 nA
  carries at most 0.08 fJ over the window; the bound stands 1.4 times above it and 28 times below the
  unsettled case.
- A copy past the bound runs again in a lengthened deck of the unsettled copies alone, whose stop after the
  slowest ramp is twice the last one's (6, 12, 24 ns; a kit cell's 12, 24, 48 ns), at most twice
  (decks.MAX_LENGTHENINGS). To stay within 3,000 time points (design review DR7) a lengthened deck runs at
  a largest step of 20 ps (decks.ENERGY_TRAN_MAX_NS) and gives only the charge after the first window's
  end (its charge to the stop less its charge to that end); the charge up to there, the delay and the slew
  stay the first run's at 10 ps. tests/test_characterise.py holds that within 0.2 % of the same deck run
  whole at 10 ps; the whole charge from a 20 ps run read 0.9 % low at 18.6 ps and 1 fF. A copy still past
  the bound after the second lengthening fails the run with its deck, copies and currents named, and a
  lengthened deck whose stop needs more than 3,000 time points fails before it runs. The kit cells of
  `make compare` run under the same rule: sg13g2_a221oi_1's output rise at ss, through its stack of three
  PMOS, still drew 2.9 to 3.1 uA at 2507.4 ps and 300 fF 12 ns after the ramp and 18.5 to 22.0 nA after 24
  ns, and settled by 48 ns (`make compare` on the clean tree of d77d913).
- `make characterise` and `make compare` on the clean tree of d77d913: 9 of the three cells' 36 grid
  decks had copies past the bound, every output rise at ss in the 300 fF column, 10.0 to 283.7 nA; each
  settled in one lengthening (at most 2.37 nA left, TH34W2_1 A rise at 2507.4 ps; lengthened decks at most
  1,304 time points, first runs 1,962). Every tt figure and every ss fall figure is as before; the ss rises
  of the 300 fF column rose by up to 33 % (TH34W2_1 D, 2507.4 ps: 4.985 to 6.643 fJ).
- Second simulations (benches/energy_settle/energy_settle.py, on build/extracted/TH34W2_1.spice of the
  same run; a deck of its own that takes its leakage from the current 48 ns after the ramp): TH34W2_1's
  ss rise_power, C at 2507.4 ps and 300 fF, is 5.424 fJ in the Liberty of 6a052d9 and 7.120 fJ rebuilt,
  against 7.160, 7.169 and 7.171 fJ with stops 12, 24 and 48 ns after the ramp (0.7 % from the last); at
  1263 ps, 6.583 before and 6.929 fJ rebuilt against 6.976 fJ at 48 ns (0.7 %). tests/test_characterise.py
  holds TH22_1's schematic at ss, A at 2507.4 ps into 300 fF, within 2 % of a deck of its own stopped four
  times later, and its first window's figure more than 15 % below.
- A level shifter (LSUP_DR_1: outputs on VDDH) has a source for each supply in every copy: its energy is
  the sum over VDD and VDDH of each source's charge times its level, less each one's leakage, less the
  load's C VDDH^2 on a rise; each source's current must settle within the bound against its own end-state
  leakage (the larger excess names the copy); its leakage states sum both supplies and the inputs. Delays
  run from 50 % of VDD at the input to 50 % of VDDH at the output, slews 20 to 80 % of VDDH. Its decks stop
  12 ns after the slowest ramp (decks.KIT_SETTLE_NS): at 6 ns its first draft at ss, 2507.4 ps and 300 fF,
  stood at 2.658 of 3 V. tests/test_shifter_characterise.py holds each part by hand calculation.
- The window's start is not checked yet: where the sequence's last edge lies 4 ns before T0 an inner node
  can still draw up to 26 nA there, and figures read up to 3 % low (review row W32; signoff/pending
  release1:energy_window_start).

## TH22_1

Static NCL threshold gate, 2 of 2, with hysteresis (C-element); thesis section 2.2.3.3 and Table 7 row 2.

| pin | direction | function |
|---|---|---|
| A, B | input | |
| Y | output | Y = 1 when A = B = 1; Y = 0 when A = B = 0; otherwise Y holds |
| VDD, VSS | supply | 1.2 V core |

Set = AB, Hold1 = A + B, Reset = A'B', Hold0 = A' + B'. YB is pulled down by Set + Hold1.Y and up by
Reset + Hold0.Y'; Y = not YB. Hold1.Y is drawn as A.Y + B.Y (two series pairs) and Hold0.Y' as
A'.Y' + B'.Y': 14 devices (cells/TH22_1/TH22_1.cdl; each device's term is beside it).

| devices | term | W um | reason |
|---|---|---|---|
| MN1, MN2 | Set, one stack B.A (B at VSS) | 0.58 | sizing sweep, point pairs_s058_r112 |
| MP1, MP2 | Reset, one stack B'.A' (B' at VDD) | 1.12 | sizing sweep, point pairs_s058_r112 |
| MN3-MN6 | Hold1 (A.Y, B.Y) | 0.30 | hold.w: keeps a state, fights nothing |
| MP3-MP6 | Hold0 (A'.Y', B'.Y') | 0.30 | hold.w |
| MN7, MP7 | output inverter | 0.74, 1.12 | sg13g2_inv_1 |

The sweep's chosen point against the 18-device reference, both on schematic netlists, inputs through
sg13g2_inv_1 (reports/sizing_TH22_1.md, `make sizing`): slower edge 116.4 against 97.6 ps at tt 4 fF
(1.193 x), 164.9 against 139.3 ps at tt 20 fF (1.184 x), 183.2 against 155.8 ps at ss 4 fF (1.176 x);
energy a cycle 26.32 against 32.12 fJ at tt 4 fF (0.820 x); gate width on each input 2.30 against
4.32 um (0.532 x).

Why 14 devices and not the thesis's 12 (Hold1 = (A + B).Y in three devices): in one diffusion strip a
band the 12-device gate has YB at one node. In each of its gate orders the two columns of A, or of B, or
the two nodes of m (the middle of the Hold stack, which a link along the band joins) lie on both sides of
that node, and the Metal1 that joins YB's NMOS and PMOS contacts (no signal on Metal2 in a single-height
cell, architecture section 4) must leave them a way across. In the order YB B A Y A B, the one whose m
nodes both lie on the Hold side: joined at the node, the join cuts the channel that A and B cross; led
round the Hold columns, its arms pass outside the m and q links and leave two tracks for the three nets
A, B and Y; led round the Set columns onto the inverter's gate, that poly between the inverter's bands
(contacts from 1.36 to 2.04 um) takes two contacts but not the Y wire between them (0.84 um needed,
0.68 um there). A diffusion break at YB costs 2 gap.end + Act.b - gap.contacted = 0.51 um: 4.06 um,
9 sites at the least (not drawn). With the pairs, YB is a node twice (node 3 and the strip's right end);
node 3 reaches the end along both bands and the channel stays open. The sweep reports the 12-device points
(at best 1.081 x the reference) with no drawn plan.

Layout (cells/TH22_1/layout.py): 8 sites, 3.84 x 3.78 um = 14.515 um2 (signoff figure TH22_1.area_um2 of
`signoff run signoff/clockless_bridge.toml` in `.ci/run` on a clean clone of b14a17c, its report.json;
the lock's goal is at most 15.12 um2). Nearest kit cell: sg13g2_and2_1, 5 sites, 2.40 x 3.78 um = 9.072 um2 (SIZE in the kit's
sg13g2_stdcell.lef): TH22_1 is 1.60 times its area (figure TH22_1_area_per_and2_1 of the same run), for
14 devices against 6. The 18-device TH22_1 before it was 10 sites, 4.80 x 3.78 um = 18.144 um2, 2.00
times (the same figure at commit 084df76).

- Strip: seven gate columns YB A Y Y B B A; nodes Y, VSS, m1, YB, m2, VSS, n1, YB (PMOS: VDD, q1, q2, p1).
  Gaps: gap.contacted at contacted nodes, gap.one_pad (0.35 um) at m1 and n1 where a pad reaches in,
  gap.plain at m2, gap.end at both ends: 3.61 um, centred with 0.115 um of Activ margin (edge.pactiv
  0.11 um).
- Seven sites tried: the strip alone needs 3.61 + 2 x 0.11 = 3.83 um; 7 sites are 3.36 um. Even with no
  pad gaps (all plain where uncontacted) it needs 3.27 + 0.22 = 3.49 um. The 12-device strip, unrouted,
  needs 3.16 + 0.22 = 3.38 um, 0.02 um over 7 sites. tests/test_th22_layout.py builds the generator at 7
  sites and shows the refusal.
- Channel: Y on a row 0.05 um below t1 from the output column to the bridge of columns 2-3; A on t2
  from column 1 to a jog, then on t1 to column 6; B on the bridge of columns 4-5 (t2); the inverter's gate
  YB on t2, fed down from the PMOS link. The NMOS link joins YB's nodes 3 and 7 along the NMOS band
  (link.n_y0), the PMOS link along the PMOS band (link.p_y0); YB's NMOS and PMOS contacts meet at the
  strip's right end only.
- Pins: Y at (0.48, 1.26) um, A at (1.44, 2.10) um, B at (2.88, 2.10) um, each with room for a Via1 on a
  Metal2 x track and a Metal1 y track.
- Extraction (`parasitics = "rc"` in signoff/clockless_bridge.toml): 3.944 fF and 39 resistors of wiring
  (signoff figure TH22_1.wiring_fF, 3.94378 fF in the same report.json).

Timing and power (lib/, cells/TH22_1/TH22_1.v; reports/characterise_TH22_1.md, `make characterise` on the
working tree committed as 2a8fc16 and `make compare` on 2a8fc16): at tt 27 C, 96.6 ps input slew and 23.4
fF, the slower input gives delays of 200.1 ps rising and 192.5 ps falling, slews of 117.2 and 93.3 ps, and
energies of 8.1 and 13.8 fJ per output edge. sg13g2_and2_1 through the same benches gives 159.7 and 142.9
ps, 104.4 and 79.1 ps, and 3.9 and 9.1 fJ: TH22_1 is 1.25 and 1.35 times slower. Input capacitance is 3.84
fF on A against 2.40 fF. Mean leakage is 150.7 against 134.8 pW. The kit cell's netlist is C-only (`signoff
extract` of a kit cell); TH22_1's has wire R and C. Arcs have one side state each: A or B rising with the
other at 1 and Y at 0; falling with the other at 0 and Y at 1.

## Layout study of TH23_1 and TH34W2_1 (finding)

A planner of gate orders (removed with TH23_1's drawing; it stands in the history before 4927630) found
that in the first generator's model (one Activ strip a band, shared gate columns, six horizontal Metal1
levels in a 1.7 um channel between the bands, GatPoly only between adjacent columns, no Metal2) no order of
TH23's 18- to 22-device networks routes (558 to 2,688 orders each, 0 routed), nor of TH34W2's 22 devices
(864 orders, 0 routed). The kit's dense cells keep no such channel (design review DR14, from the kit's GDS):
architecture section 4 now allows the kit's wiring ways, which TH23_1 and TH34W2_1 below use.

## TH23_1

Static NCL threshold gate, 2 of 3, with hysteresis; thesis section 2.2.3.3 and Table 7 row 4.

| pin | direction | function |
|---|---|---|
| A, B, C | input | |
| Y | output | Y = 1 when at least two of A, B, C are 1; Y = 0 when all three are 0; otherwise Y holds |
| VDD, VSS | supply | 1.2 V core |

Set = AB + AC + BC, Hold1 = A + B + C, Reset = A'B'C', Hold0 = A'B' + A'C' + B'C'. Set + Hold1.Y is
"2 or more of A, B, C, Y", drawn as Table 7's optimised NMOS network AB + (A + B)(C + Y) + CY (8 devices);
Reset + Hold0.Y' is "3 or more of A', B', C', Y'", drawn as Y'C'(A' + B') + A'B'(C' + Y') (8 devices),
whose Reset path is one series stack C'.A'.B'. With the inverter: 18 devices (cells/TH23_1/TH23_1.cdl; each
device's term is beside it).

| devices | term | W um | reason |
|---|---|---|---|
| MN1, MN2 | Set A.B | 0.58 | the TH22 sizing sweep's Set width (reports/sizing_TH22_1.md, point pairs_s058_r112) |
| MN3, MN4, MN6 | Set A.C, B.C (MN3 and MN6 also Hold1.Y) | 0.58 | the same |
| MN5, MN7, MN8 | Hold1.Y only (A.Y, B.Y, C.Y) | 0.30 | hold.w: keeps a state, fights nothing |
| MP5, MP6, MP8 | Reset A'B'C' (MP5 and MP6 also Hold0.Y') | 1.01, 1.12, 1.12 | the sweep's Reset width 1.12; MP5 1.01 so that MN5's Y pad below it keeps Gat.b (layout) |
| MP1-MP4, MP7 | Hold0.Y' only | 0.30 | hold.w |
| MN9, MP9 | output inverter | 0.74, 1.12 | sg13g2_inv_1 |

- No sweep of TH23's own networks was run: its Set and Reset widths are the TH22 sweep's, the sizing
  rule's range (Set 0.42 to 0.74 um, Reset 0.60 to 1.12 um). Its Reset is a stack of three (TH22_1's of
  two), so the output's fall is its slower edge (figures below).
- DR16's widths where an edge wire passes a gate: MN2 and MN6 0.58 um from 0.71 um (at most 0.73 um);
  MP2, MP3, MP4 0.30 um to 3.07 um (at most 1.01 um). No output-inverter device is passed.

Layout (cells/TH23_1/layout.py, its column table and reasons in the docstring): 12 sites, 5.76 x 3.78 um =
21.773 um2, the width target of architecture section 4 (18 devices / 1.5 = 12 sites, 1.50 devices a site)
(signoff figure TH23_1.area_um2 = 21.7728 of `signoff run signoff/clockless_bridge.toml` in `.ci/run` on a
clean clone of 4927630, its report.json; the project's goal holds it at 12 sites). Nearest kit cell: sg13g2_a21o_1, 7 sites, 3.36 x 3.78 um = 12.701 um2 (SIZE in the kit's
sg13g2_stdcell.lef): TH23_1 is 1.71 times its area, for 18 devices against 8.

- Orders: the NMOS order YB | B A B C Y A Y C nests its repeated nodes (n2 around the VSS node 4, YB
  around both); the PMOS order YB | B A Y C B A Y C puts its one YB node between the two branches, p4 and
  p2 each around a VDD node. Seven of the nine columns carry one net in both bands; columns 3 (NMOS B,
  PMOS Y) and 5 (NMOS Y, PMOS B) are a stub in each band.
- Kit ways used (architecture section 4): Activ islands at their own heights (NMOS channels from 0.48 or
  0.71 um, PMOS to 3.07 or 3.30 um, the inverter's PMOS an island of its own); contacts on part of a node
  with Metal1 over the rest (n2 over VSS node 4, p4 under VDD node 1, p2 under VDD node 7, C over the
  PMOS band); vertical Metal1 between the bands (the output column; A's and C's drops); three GatPoly
  wires along the rail edges (B along VSS from MN1 to MN3, Y along VSS from MN5 to MN7, B along VDD from
  MP1 to MP5). Not used: N-to-P column jogs (the two stub columns stand instead).
- Metal2, the last way: YB's PMOS node 4 lies between the two PMOS branches, and Y, A and C each cross
  its x between the bands (Y from the output column to the stubs of columns 3 and 5, A from column 2 to
  6, C from 4 to 8). Metal1 from that node down to the NMOS YB level would cut all three; both edge levels
  are taken (B and Y), so GatPoly cannot carry a third across. A GatPoly riser for YB beside the node
  (a 0.13 um wire with a contacted pad at each end, Gat.b from the columns on either side) needs the node
  0.66 um wide, 0.28 um more; the strip spans 5.43 um of the 5.76 um and keeps edge.pactiv 0.11 um at
  each side, so 0.11 um are spare: 13 sites. This holds for these orders; other orders of the two
  networks were not all drawn. One Metal2 jumper, 0.20 x 1.825 um, from
  the node's contact to the YB level at 1.28 um, a Via1 at each end (Cell.metal2_jumper); its Metal2 and
  Via1 are OBS in the LEF, and every pin shape keeps metal2.pin_clear 0.41 um in x from its centre
  (x = 3.375 um; tests/test_layouts.py).
- Pins: Y (0.48, 2.10), B (1.44, 2.10), A (4.32, 2.10), C (5.28, 2.10) um, each a Metal1.pin shape with room
  for a Via1 on a Metal2 x track and a Metal1 y track; the LEF's PIN is that shape (the rest of the net's
  Metal1 is OBS, as the kit's LEF gives part of a net as its pin). `make route-probe CELLS="TH34W2_1 TH23_1
  TH22_1"` on the clean tree of 78d93e3 (reports/route_probe.md): each cell among sg13g2_inv_1 and sg13g2_and2_1 in rows R0 and MX, every pin
  reached by a Via1, 0 violations in detailed_route under the platform's tracks (make_tracks.tcl, Metal2
  0.42 um from the die origin, which a block uses) and under the tech LEF's.
- Extraction (`parasitics = "rc"`): 6.720 fF of wiring (signoff figure TH23_1.wiring_fF, the same run).

Timing and power (lib/, cells/TH23_1/TH23_1.v; reports/characterise_TH23_1.md, `make characterise` on the
working tree committed as 2a8fc16 and `make compare` on 2a8fc16): at tt 27 C, 96.6 ps input slew and 23.4
fF, the slowest input gives delays of 221.0 ps rising and 251.3 ps falling, slews of 124.9 and 108.8 ps, and
energies of 8.8 and 16.6 fJ per output edge. sg13g2_a21o_1 through the same benches gives 173.7 and 181.0
ps, 105.9 and 84.8 ps, and 5.0 and 11.2 fJ: TH23_1 is 1.27 and 1.39 times slower, its fall (the Reset stack
of three) the slower edge. Input capacitance is 4.21 against 2.76 fF (greatest pin); mean leakage 168.3
against 152.4 pW. At ss 125 C, the same entry: 337.7 and 387.8 ps against 260.8 and 273.3 ps (1.29 and
1.42). The kit cell's netlist is C-only (`signoff extract` of a kit cell); TH23_1's has wire R and C (review
row W11). Arcs: an input rising as the last to complete Set with one other input at 1 and Y at 0 (at each
entry the slower of the two such side states); falling as the last to leave Hold1 with the other inputs at 0
and Y at 1.

## TH34W2_1

Static NCL threshold gate, 3 of 4 with A of weight 2, with hysteresis; thesis section 2.2.3.3 and Table 7
row 13. The full adder's sum gate: A takes the carry's other rail (architecture section 6).

| pin | direction | function |
|---|---|---|
| A | input | weight 2 |
| B, C, D | input | weight 1 |
| Y | output | Y = 1 when 2A + B + C + D >= 3; Y = 0 when all four are 0; otherwise Y holds |
| VDD, VSS | supply | 1.2 V core |

Set = AB + AC + AD + BCD, Hold1 = A + B + C + D, Reset = A'B'C'D',
Hold0 = (A' + B')(A' + C')(A' + D')(B' + C' + D') = A'(B' + C' + D') + B'C'D'. Set + Hold1.Y is "A, Y of
weight 2 and B, C, D of weight 1 sum to 3 or more", drawn as B.C.D + Y.A + (A + Y)(B + C + D) (10 devices;
Table 7's optimised columns read ABCD + (A + B + C + D)Z on this row, as on every row from 9 to 27 of the
reference text, so the networks are written from the weighted sum); Reset + Hold0.Y' is the complement, "the same weights of the inverted inputs sum to 5 or
more", drawn as A'.Y'.(B' + C' + D') + B'.C'.D'.(A' + Y') (10 devices), whose Reset path is one series stack
B'.C'.D'.A'. With the inverter: 22 devices, Table 7's count for the row (cells/TH34W2_1/TH34W2_1.cdl; each
device's term is beside it).

| devices | term | W um | reason |
|---|---|---|---|
| MN1-MN3 | Set B.C.D, a stack of three | 0.58 | the TH22 sizing sweep's Set width (reports/sizing_TH22_1.md, point pairs_s058_r112), as TH23_1 |
| MN6-MN9 | Set A.B, A.C, A.D (MN6-MN8 also Hold1.Y) | 0.58 | the same |
| MN4, MN5, MN10 | Hold1.Y only (Y.A, Y of Y.(B + C + D)) | 0.30 | hold.w: keeps a state, fights nothing |
| MP6-MP9 | Reset A'B'C'D', a stack of four (MP6-MP8 also Hold0.Y') | 1.01 | edgewire.pass_p_w_max: the VDD-edge wire of Y passes them (DR16); the sweep's 1.12 would need Y another way across columns 5-9 |
| MP1-MP5, MP10 | Hold0.Y' only | 0.30 | hold.w |
| MN11, MP11 | output inverter | 0.74, 1.12 | sg13g2_inv_1 |

- No sweep of TH34W2's own networks was run (as TH23_1, review row W17). Its Reset is a stack of four
  at 1.01 um and its slowest Set path the stack B.C.D of three at 0.58 um, so both edges are slower than
  TH23_1's (figures below).
- DR16's widths where an edge wire passes a gate: MN2-MN5 from 0.71 um (MN2, MN3 0.58 um; MN4, MN5 0.30 um;
  at most 0.73 um); MP5 0.30 um and MP6-MP9 1.01 um to 3.07 um (at most 1.01 um). No inverter device is
  passed.

Layout (cells/TH34W2_1/layout.py, its column table and reasons in the docstring): 15 sites, 7.20 x 3.78 um
= 27.216 um2 (signoff figure TH34W2_1.area_um2 of `signoff run signoff/clockless_bridge.toml` in `.ci/run` on
a clean clone of b80125f, its report.json), 1.47 devices a site. Nearest kit cell:
sg13g2_a221oi_1, 8 sites, 3.84 x 3.78 um = 14.515 um2 (SIZE in the kit's sg13g2_stdcell.lef): TH34W2_1 is
1.88 times its area, for 22 devices against 10.

- One letter a column: both bands take B C D, then the pair, in each section (columns 1-5: the Set stack
  B.C.D and Y.A under A'.Y'.(B' + C' + D'); columns 6-10: (A + Y)(B + C + D) under the Reset stack), so
  no column is split. Each band is one strip of ten devices; its order is an Euler trail of the band's
  network, which runs between the network's two nodes of odd degree: VSS and m1 (NMOS), VDD and q0 (PMOS).
- Kit ways used (architecture section 4): Activ islands at their own heights (NMOS from 0.48 or 0.71 um,
  PMOS to 3.07 or 3.30 um, the inverter on islands of its own); contacts on part of a node with Metal1
  over the rest (m1 over the VSS node 8 and under node 10's YB contact, p1 and q0 under their VDD nodes,
  lines over the PMOS band); vertical Metal1 between the bands (YB's drop to node 10, the output node);
  two GatPoly wires along the rail edges (B along VSS from MN1 to MN6, Y along VDD from MP4 to MP10).
- Metal2, the last way: YB joins PMOS node 6, NMOS node 10 (a Metal1 drop) and the inverter's gate by a
  Metal1 line above the signal lines. NMOS node 4 (the Set stack's top) lies under the lines of C and D,
  which run from columns 2 and 3 to 7 and 8: a Metal1 rise from it would cut both from their second
  column, and both edge levels are taken (B and Y). One Metal2 jumper, 0.20 x 1.855 um, from node 4's
  contact to the YB line at 2.33 um (Cell.metal2_jumper), OBS in the LEF; every pin shape keeps
  metal2.pin_clear 0.41 um in x from its centre (x = 1.79 um; tests/test_layouts.py).
- Width, 15 sites against the goal of 14 (22 devices / 1.5; a row of signoff/pending): the strips span
  6.97 um of the 7.20 um with edge.pactiv 0.11 um at each side, 6.50 um at 14 sites, so 0.47 um too much.
  Two parts cost it. The inverter's islands stand past an Activ break at the right end, beside column 10
  (Y), 0.89 um of strip end, Act.b and inverter source against 0.42 um for a node shared with a strip:
  each strip's ends are its two odd-degree nodes, VSS/m1 and VDD/q0, and at the shared VSS/VDD end (column
  1) the output would need a Metal1 line across columns 1-4, where the pads of B, C and D, the p1 line,
  the YB line and the jumper's Via1 already take every level between the bands. Node 10 is 0.80 um: YB's
  drop lies between A's pad on column 9 and Y's on column 10, M1.b from each. The orders were chosen by a
  search of both bands' Euler trails and the regions that YB's Metal1 leaves to the letters (a script of
  this build, not kept); it was not run on orders with Activ breaks inside a band.
- Pins: B (0.48, 1.68), C (0.96, 1.68), A (2.40, 1.26), D (4.32, 2.10), Y (6.72, 1.26) um, each a
  Metal1.pin shape with room for a Via1 on a Metal2 x track and a Metal1 y track; the LEF's PIN is that
  shape, the rest of the net's Metal1 OBS. `make route-probe CELLS="TH34W2_1 TH23_1 TH22_1"` on the clean
  tree of 78d93e3 (reports/route_probe.md): in rows R0 and MX among kit cells, every pin reached by a Via1,
  0 violations under the platform's and the tech LEF's tracks.
- Extraction (`parasitics = "rc"`): 8.377 fF of wiring and 55 resistors (signoff figure TH34W2_1.wiring_fF, the
  same run).

Timing and power (lib/, cells/TH34W2_1/TH34W2_1.v; reports/characterise_TH34W2_1.md, `make characterise` on
the working tree committed as 2a8fc16 and `make compare` on 2a8fc16): at tt 27 C, 96.6 ps input slew and
23.4 fF, the slowest input gives delays of 245.7 ps rising and 364.7 ps falling, slews of 126.7 and 120.8
ps, and energies of 8.6 and 19.0 fJ per output edge. sg13g2_a221oi_1 through the same benches gives 338.8
and 178.9 ps, 361.2 and 168.2 ps, and 13.9 and 1.6 fJ: TH34W2_1's rise takes 0.73 times its time and its
fall 2.04 times. The kit cell is one inverting stage, its output rise through a PMOS stack of three;
TH34W2_1 is two, and its fall is the Reset stack of four pulling YB up before the inverter, the slower edge;
on a fall the load's charge is not counted, so the kit cell's fall energy is its inner nodes' alone. Input
capacitance is 4.46 against 2.70 fF (greatest pin); mean leakage 183.5 against 149.9 pW. At ss 125 C, the
same entry: 383.7 and 568.7 ps against 518.4 and 276.1 ps (0.74 and 2.06). Arcs: an input rising as the last
to complete Set with Y at 0 (at each entry the slowest of its side states); falling as the last to leave
Hold1 with the other inputs at 0 and Y at 1.

## TH22R_1

Static NCL threshold gate, 2 of 2, with hysteresis, that resets to NULL: the register gate of an NCL
pipeline (architecture sections 2 and 6). TH22 (thesis section 2.2.3.3 and Table 7 row 2) with an
active-low reset.

| pin | direction | function |
|---|---|---|
| A, B | input | |
| RESET_B | input | active low: Y = 0 while RESET_B = 0 |
| Y | output | while RESET_B = 1: Y = 1 when A = B = 1; Y = 0 when A = B = 0; otherwise Y holds |
| VDD, VSS | supply | 1.2 V core |

YB is pulled down by (Set + Hold1.Y).RESET_B and up by Reset + Hold0.Y' + RESET_B'. While RESET_B = 0 the
reset PMOS MP8 forces YB to VDD and the reset NMOS MN8, in series between YB and the top of the whole
pull-down network (node x), cuts every pull-down path: no path joins VDD and VSS during reset
(architecture section 3), whatever A, B and the state were. Released with A = B = 1 the gate sets (the
statetable's row HHH; a Liberty arc RESET_B rising to Y rising); a register is released with its inputs
at NULL. 16 devices (cells/TH22R_1/TH22R_1.cdl; each device's term is beside it).

| devices | term | W um | reason |
|---|---|---|---|
| MN1-MN6, MP1-MP6, MN7, MP7 | TH22_1's Set, Reset, Hold and output inverter | as TH22_1 | the TH22 sizing sweep's point and hold.w (TH22_1 above) |
| MN8 | reset: RESET_B in series with Set + Hold1.Y | 0.74 | nmos.w_max, the widest NMOS of a _1 cell: every pull-down path runs through it, a third device in Set's stack |
| MP8 | reset: RESET_B' in parallel with Reset + Hold0.Y' | 0.50 | charges YB only, against nothing (MN8 is off): small, so RESET_B, a net that fans out to every register, stays under 2 fF |

The kit's sg13g2_dlhrq_1 resets the same way (its MN8 0.74 um in series at the foot of qint_b's
pull-down, MP8 1.0 um in parallel; the kit's CDL).

Layout (cells/TH22R_1/layout.py): 9 sites, 4.32 x 3.78 um = 16.330 um2 (signoff figure TH22R_1.area_um2,
16.3296 um2 in build/signoff/clockless_bridge/report.json of `make signoff` on the working tree that became
ad22401). Nearest kit cell: sg13g2_dlhrq_1, 15 sites, 7.20 x 3.78 um = 27.216 um2 (SIZE in the kit's
sg13g2_stdcell.lef): 0.60 times its area, for 16 devices against 20. The template's width target is
ceil(16 / 1.5) = 11 sites, the bound of architecture section 4 ceil(16 / 1.37) = 12 sites. The lock's
area goal holds it at 9 sites (16.3296 um2).

- Strip: TH22_1's seven columns where TH22_1 has them and a RESET_B column at the right end: YB A Y Y B B A
  RESET_B; NMOS nodes Y VSS m1 x m2 VSS n1 x YB, PMOS nodes Y VDD q1 YB q2 VDD p1 YB VDD. Of the six
  orders in which both strips run unbroken with one net a column, every one puts RESET_B at a strip end.
- 8 sites do not hold it: 8 columns (1.04 um), two ends (gap.end, 0.68 um), five contacted nodes
  (gap.contacted, 1.90 um) and two plain ones (gap.plain, 0.36 um) make 3.98 um against 3.84 - 2 x 0.11
  (edge.pactiv) = 3.62 um.
- x joins NMOS nodes 3 and 7 along the NMOS band (link.n_y0 0.94 um), where TH22_1 joins YB; YB joins PMOS
  nodes 3 and 7 along the PMOS band (link.p_y0 2.54 um) and the NMOS end node 8 by a jog at y = 2.40 um,
  0.26 um (M1.b 0.18) under the VDD contact of PMOS node 8.
- Pins: Y (0.48, 1.26), A (1.44, 2.10), B (2.88, 2.10), RESET_B (3.36, 2.10) um, each with room for a Via1
  on a Metal2 x track and a Metal1 y track; no Metal2, no edge wire. `make route-probe CELLS="TH34W2_1 TH23_1
  TH22_1 TH22R_1 ISO_NULL_1"` on the clean tree of ad22401 (reports/route_probe.md): in rows R0 and MX among
  kit cells every pin reached by a Via1, 0 violations under the platform's and the tech LEF's tracks.
- Extraction (`parasitics = "rc"`): 4.530 fF of wiring (signoff figure TH22R_1.wiring_fF, the same run as
  the area).

Timing and power (lib/, cells/TH22R_1/TH22R_1.v; reports/characterise_TH22R_1.md, `make characterise` on the
working tree committed as 2a8fc16 and `make compare` on 2a8fc16): at tt 27 C, 96.6 ps input slew and 23.4
fF, the slowest input gives delays of 235.3 ps rising (A) and 199.7 ps falling (A), slews of 121.1 and 95.6
ps, and energies of 8.1 and 15.2 fJ per output edge; TH22_1 at the same entry is 200.1 and 192.5 ps: MN8 is
a third device in Set's stack, 1.18 times TH22_1's rise. RESET_B falling clears Y in 193.0 ps (side state
A=0 B=1 Y=1, the slowest of three at that entry); RESET_B rising with A = B = 1 sets it in 203.9 ps.
sg13g2_dlhrq_1 through the same benches (its slowest of D, GATE and RESET_B) gives 279.0 and 272.5 ps, 105.6
and 83.4 ps, and 19.2 and 21.1 fJ: TH22R_1 takes 0.84 and 0.73 times its time, at 0.60 times its area. Input
capacitance 3.72 fF on A (RESET_B 1.96 fF) against 2.98 fF; mean leakage 166.4 against 386.4 pW. At ss 125
C, the same entry: 361.1 and 299.9 ps against 424.9 and 421.2 ps (0.85 and 0.71). A latch and a C-element
are not the same function: the comparison is of the register cell a designer would otherwise take. signoff's
liberty check asks for no recovery, removal or pulse-width constraint of RESET_B on this statetable cell ("0
arcs are missing"); its arcs check re-simulates the RESET_B arcs within 5 %.

## ISO_NULL_1

Dual-rail NULL clamp (architecture section 2): a 1.2 V row cell that holds a pair at NULL while ISO = 1.

| pin | direction | function |
|---|---|---|
| A_T, A_F | input | a dual-rail pair {rail1, rail0}: never both 1 (signoff's [[cell]] legal = "!(A_T & A_F)") |
| ISO | input | 1 clamps the pair to NULL |
| Y_T | output | Y_T = A_T & !ISO |
| Y_F | output | Y_F = A_F & !ISO |
| VDD, VSS | supply | 1.2 V core |

Static CMOS (architecture section 3): one ISO inverter (ISO to ISOB) shared by two AND functions, each a
NAND of its rail and ISOB and an output inverter. 14 devices (cells/ISO_NULL_1/ISO_NULL_1.cdl).

| devices | part | W um | reason |
|---|---|---|---|
| MN2, MN3 / MN5, MN6 | NAND of A_T / A_F and ISOB, series (the rail at VSS) | 0.64 | sg13g2_and2_1's NAND stage (the kit's CDL) |
| MP2, MP3 / MP5, MP6 | NAND, parallel | 0.84 | the same |
| MN4, MP4 / MN7, MP7 | output inverters | 0.74, 1.12 | sg13g2_and2_1's (= sg13g2_inv_1) |
| MN1, MP1 | ISO inverter, drives four NAND gates (2.96 um of gate) | 0.64, 0.84 | the NAND stage's widths: ISO is a mode input, its arcs are no data path |

- It clamps the pair to NULL while VDD is up. It does not protect the 3.3 V side while VDD is off:
  LSUP_DR_1's outputs are then undefined, possibly 11 (design review DR1; bench supply_off). LSUPI_DR_1
  (release 2) clamps from the VDDH side.
- The pair is never 11 at its inputs (NCL's encoding, architecture section 2). The characteriser's states,
  edges and sequences stay within that set (CellSpec.legal), as signoff's logic and arcs do: an arc of ISO
  on Y_T is measured with A_F = 0, so Y_F does not switch with it and its energy is Y_T's alone. On 11 the
  cell still gives A_T & !ISO and A_F & !ISO (static CMOS); nothing here measures it.
- When ISO may change (review case 2): ISO may rise only while every output pair it clamps is NULL and
  the receiver's acknowledge KI is held at 0; it may fall at any time. Raising it while a pair holds
  DATA that the receiver has already taken makes the receiver see a false NULL, and the same DATA again
  when ISO falls. The handshake bench's stop-and-restart case checks the token count (pending).

Layout (cells/ISO_NULL_1/layout.py): 10 sites, 4.80 x 3.78 um = 18.144 um2 (signoff figure
ISO_NULL_1.area_um2, 18.144 um2 in the same run), the template's width target ceil(14 / 1.5) = 10 sites; the bound of
architecture section 4 is ceil(14 / 1.37) = 11. Nearest kit cells: two sg13g2_and2_1, 2 x 9.072 =
18.144 um2: the same area, one ISO inverter more than two AND gates hold. The lock's area goal holds it
at 10 sites (18.144 um2).

- 9 sites do not hold it: the NMOS band's graph has six nodes of odd degree (Y_T, nt, ISOB, nf, Y_F, and
  VSS of degree 5), so three Activ islands at least: 6 ends x 0.34 (gap.end) + 7 gates x 0.13 + t1, f1 x
  0.18 (gap.plain) + 2 nodes x 0.38 (gap.contacted) + 2 breaks x 0.21 (Act.b) = 4.49 um, + 2 x 0.105
  (edge.activ) = 4.70 um against 4.32 um.
- Mirror order nt A_T ISOB ISO ISOB A_F nf; NMOS islands Y_T VSS t1 nt | VSS ISOB | nf f1 VSS Y_F, PMOS
  islands Y_T VDD nt VDD ISOB | VDD nf VDD Y_F. A VSS-edge GatPoly wire joins the two ISOB NMOS gates,
  passing the ISO NMOS (from 0.71 um up, edgewire.pass_n_y0); ISOB and ISO jog between the bands.
- Pins: Y_T (0.48, 2.10), A_T (0.96, 2.10), ISO (1.92, 2.10), A_F (3.84, 2.10), Y_F (4.32, 2.10) um, each
  with room for a Via1; no Metal2. The route probe of the same run as TH22R_1's reaches every pin.
- Extraction (`parasitics = "rc"`): 4.551 fF of wiring (signoff figure ISO_NULL_1.wiring_fF, the same run
  as the area).

Timing and power (lib/, cells/ISO_NULL_1/ISO_NULL_1.v; reports/characterise_ISO_NULL_1.md, the same runs as
TH22R_1's): at tt 27 C, 96.6 ps input slew and 23.4 fF, a rail gives 160.6 ps rising and 142.7 ps falling
(A_T to Y_T), and ISO 200.4 ps (Y_T rising as ISO falls) and 167.7 ps (Y_T clamped as ISO rises), through
one stage more, the ISO inverter; the slowest arc, ISO to Y_F, 202.5 and 169.4 ps. One sg13g2_and2_1 through
the same benches gives 159.7 and 142.9 ps: a rail of ISO_NULL_1 is 1.01 and 1.00 times it, ISO 1.27 and 1.19
times. Slews 105.2 and 79.9 ps against 104.4 and 79.1 ps (the same output inverter). Energy per output edge:
12.0 and 9.6 fJ on ISO's arcs (the ISO inverter and both NANDs' gates switch), a rail 5.1 to 5.3 and 7.6 to
7.8 fJ, against 3.9 and 9.1 fJ. Input capacitance at most 2.62 fF (ISO) against 2.40 fF; mean leakage 305.5
pW against 269.7 pW for two sg13g2_and2_1 (1.13 times); area 18.144 um2, equal. At ss 125 C, the slowest
arc: 300.7 and 252.8 ps against 238.2 and 208.8 ps (1.26 and 1.21).

## LSUP_DR_1

Double-height dual-rail up-shifter from the 1.2 V core to 3.3 V (architecture sections 2 and 3): each rail
shifted on its own, so NULL (00) passes as 00; a pair at 11 also passes (both rails work alone).

| pin | direction | function |
|---|---|---|
| A_T, A_F | input, at VDD | a dual-rail pair |
| Y_T, Y_F | output, at VDDH | Y_T = A_T, Y_F = A_F (Liberty: related_power_pin VDDH) |
| VDD | supply | 1.2 V core: the middle rail, Metal1 |
| VDDH | supply | 3.3 V: Metal2 of its own inside the cell (PIN VDDH on Metal2), never a row rail |
| VSS | supply | both outer rails, Metal1, joined inside the cell by a Metal2 strap |

Circuit per rail (cells/LSUP_DR_1/LSUP_DR_1.cdl, 8 devices, 16 a cell): a 1.2 V inverter A_R to ab_r
(thin oxide, on VDD); thick-oxide pull-downs MND_R (gate A_R, drain x_r) and MNDB_R (gate ab_r, drain
xb_r); cross-coupled sg13_hv_pmos loads MPL_R, MPLB_R on VDDH; a VDDH output inverter x_r to Y_R. Sizes
from the sweep of reports/sizing_LSUP_DR_1.md (`benches/sizing/lsup_sweep.py --run final`, one rail on the
schematic, 19 points at five corners), whose criterion is: at least 150 mV of flip margin at both ss and sf,
-40 C, VDD 1.08 V, VDDH 3.6 V (design review DR2); then the least tt slower edge among points of at most
10 um of thick-oxide width a rail.

| devices | model | W / L um | reason |
|---|---|---|---|
| MNI_R, MPI_R | sg13_lv_nmos, sg13_lv_pmos | 0.74 / 0.13, 1.12 / 0.13 | sg13g2_inv_1's sizes |
| MND_R, MNDB_R | sg13_hv_nmos | 3.6 / 0.45 | 180 mV of flip margin at ss, 190 mV at sf, -40 C, 1.08 / 3.6 V (sweep); 2.7 um gave 140 mV |
| MPL_R, MPLB_R | sg13_hv_pmos | 0.3 / 0.40 | the least drawn width; 0.4 um lost 30 mV of margin, L 0.8 um slowed the fall 1.5 times |
| MNO_R, MPO_R | sg13_hv_nmos, sg13_hv_pmos | 1.0 / 0.45, 1.2 / 0.40 | the fastest tt slower edge within the width budget (465.8 ps in the sweep) |

Layout (cells/LSUP_DR_1/layout.py): 25 sites of 0.48 um, 12.00 x 7.56 um = 90.72 um2 (signoff figure
LSUP_DR_1.area_um2; 17.27 fF of wiring, LSUP_DR_1.wiring_fF, `make signoff` on 1445a15), on its own SITE CoreSiteDbl (lef/clockless_bridge_sites.lef, 0.48 x 7.56 um, SYMMETRY
X Y: a flip about x keeps VSS on both outer rails). Placed with `initialize_floorplan -additional_sites
CoreSiteDbl` on a pair of rows whose shared rail is VDD. Floorplan by the numbers of spec/template.md,
section double: 1.2 V section x 0 to 1.305 um (the 1.2 V NWell band y 1.75 to 5.81, meeting the left side),
PWell gap 1.80 um (NW.b1) under which the VDD rail runs with no tap, 3.3 V NWell x 3.105 to 8.275 um and y
2.14 to 5.42 um (3.725 um from the right side against double.nw33_side 2.04; 2.14 um from the outline
against double.nw33_inset 0.39) with its own VDDH ntap (NW.e1 0.62), thick-oxide NMOS under it in fingers of
at most 0.75 um (double.hvn_w_max) and right of its NW.d1 halo in fingers of 2.1 and 1.0 um, ending 0.86
um (double.hvn_side) from the right side; ThickGateOx 0.43 um (double.tgo_inset) from every edge.

- Goal 70 um2 (issue, a compass): missed by 20.72 um2 (signoff/pending release1:area:LSUP_DR_1). A first
  floorplan with every thick-oxide NMOS in one row of short fingers under the well took 30 sites
  (108.86 um2); with this well 19 sites cannot hold: 3.105 + 5.17 (PMOS row 3.42 + tap 0.51 + 2 x NW.c1
  0.62) + 2.04 = 10.315 um against 9.12 um before any NMOS.
- Pins on the kit's pitches: A_T (0.48, 1.68), A_F (0.48, 5.88), Y_T (10.56, 2.94), Y_F (10.56, 4.62) um,
  each with room for a Via1. The mirror puts each pair on one x: the T pins are reached from below, the F
  pins from above.
- VSS: the outer rails are joined by a Metal2 strap at x = 11.52 um on a Via1 above each rail. Without it
  rail F's sources reached the VSS port through 5.6 kOhm of substrate in the extracted netlist, and its tt
  delays read 0.904 and 0.977 ns against rail T's 0.364 and 0.576 ns (characteriser on that netlist, runs
  outside the repository); with it every source is within 65 Ohm of the port and the rails' delays agree
  within 1 %.
- Abutment: signoff's abutment check places the cell in rows of 7.56 um in every flip, beside itself,
  stacked, and beside pairs of single-height rows: "no violation on 15 side-by-side junctions in 7 rows"
  (review case 1; the array is build/signoff/NAME/abutment/placed.gds). The route probe places CoreSite
  rows only; the cell is routed in ncl_fa1 (signoff/pending release1:route_probe:LSUP_DR_1).
- Nearest kit cell: two sg13g2_LevelUp of sg13g2_io (the same circuit a rail, an I/O-ring cell with no row
  SITE: pull-downs 1.9 / 0.45 um, loads 0.3 / 0.45 um, output 1.9 / 3.9 um, the 1.2 V inverter 2.75 /
  4.75 um); the kit's stdcell library has no level shifter. Compared in reports/kit_comparison.md (issue 9).

Specification rows (signoff/clockless_bridge.toml; decks in benches/), on the extracted netlist at tt
(1.2 V) and ss (1.08 V), each at temp -40 and 125 C and VDDH 3.0 and 3.6 V (`at`, so CI meets 1.08 V with
3.6 V at -40 C). Figures of `make signoff` (`signoff run signoff/clockless_bridge.toml`, whole) on the clean
tree of 1445a15, SIGNOFF OPEN with open: routed, spec (8 of 8 faults caught, thin_pmos_vddh by
spec:device_voltage at 2.46 to 2.51):

| row | figure | limit | worst | where | reason of the limit |
|---|---|---|---|---|---|
| lsup_flip | flip margin, mV | at least 108 | 170 (rail F; rail T 180) | ss -40 C 3.6 V | VDD 10 % below the slow corner's 1.08 V still flips both edges within 20 ns |
| lsup_delay | A_R to Y_R, 96.6 ps, 23.4 fF, ns | at most 1.2 | 0.996 (fall) | ss 125 C 3.0 V | the first extracted figure plus 20 %: a change that slows the cell fails |
| lsup_dcd | duty-cycle distortion at 100 MHz, % | at most 5 | 2.97 | tt 125 C 3.0 V | at most 0.5 ns of a 10 ns period lost to the slower fall |
| lsup_static_current | each supply, both rails, each state, nA | at most 10 | 5.79 (VDD, 11) | tt 125 C 3.0 V | 1.7 times the worst: a latch that does not flip fully, or a crowbar path, draws uA |
| lsup_static_current_27c | the same at 27 C | at most 1 | 0.099 (VDD, 11) | tt 27 C 3.0 V | the goal, 1 nA a rail, as a bound on each supply's current for both rails |
| device_voltage | largest |V| / rating | at most 1 | 0.985 | ss -40 C 3.0 V | sg13_lv 1.32 V, sg13_hv 3.6 V (architecture sections 3 and 9) |
| device_voltage_vddh | the same at VDDH 3.3 and 3.6 V | at most 1 | 1.151 | ss -40 C 3.6 V | as above; not met (signoff/pending) |
| supply_off (stretch) | 1 where the pair reads 11 with VDD off | 0 | 0 at the bench's read, 2.8 us after VDDH is up; with VDD off longer the pair reads 11 at 125 C | every point | design review DR1 |
| supply_off_mid_rail (stretch) | 1 where an output sits between 10 and 90 % of VDDH with VDD off | 0 | 1 | tt and ss 125 C | design review DR1 |

Delays by point (lsup_delay, rail T; rail F within 1.3 %), rise / fall in ns:

| corner | -40 C, 3.0 V | -40 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V |
|---|---|---|---|---|
| tt (VDD 1.2 V) | 0.314 / 0.530 | 0.318 / 0.493 | 0.429 / 0.727 | 0.443 / 0.663 |
| ss (VDD 1.08 V) | 0.533 / 0.753 | 0.592 / 0.747 | 0.709 / 0.993 | 0.803 / 0.976 |

- Flip margin at the cold corner: ss -40 C, VDD 1.08 V: 180 mV (rail T) and 170 mV (rail F) at VDDH 3.6 V,
  180 mV at 3.0 V; at 125 C 240 to 250 mV; tt 350 to 440 mV. At sf -40 C 1.08 / 3.6 V only the sweep's
  schematic figure exists: 190 mV (sf is a corner of `make corners`, release 2).
- Goal: delay at tt at most 0.25 ns (issue, a compass): missed. The Liberty's tt entry (1, 1), 96.6 ps and
  23.4 fF, at 27 C: 0.364 ns rising and 0.577 ns falling (rail T; rail F 0.367 and 0.579 ns; lib/ and
  cells/LSUP_DR_1/LSUP_DR_1.v of 1445a15, from `make characterise` on the working tree committed as it:
  130 decks, 157.5 min of ngspice, 20.1 min on 8 slots beside other runs). The fall waits for the 0.3 um load
  charging x against the output inverter's gates; a wider load loses flip margin (0.4 um: 150 mV in the
  sweep), and no point of the sweep came under 436 ps (signoff/pending release1:goal:lsup_tt_delay).
- Goal: static current at 27 C at most 1 nA a rail: met, 0.099 nA for both rails from VDD in state 11
  (row lsup_static_current_27c). At 125 C the thin PMOS of the off 1.2 V inverter leaks 2.76 nA a rail
  (tt): the second simulation in the bench's header.
- Device voltages (design review DR3; the device_voltage bench's lines in `make signoff` of .ci/run on a
  clean clone of 48c2190): at VDDH 3.0 V the worst is 0.985 of the rating. At 3.3 and 3.6 V it is 1.048 to
  1.151: when A_T rises (5.1 ns), the complement ab_t falls in tens of ps and couples through MNDB_T's gate
  into xb_t, which undershoots VSS by 0.47 to 0.55 V until the drain junction clamps, so MPLB_T sees up to
  4.14 V across drain and source (MPL_T as much across gate and source) for up to 0.37 ns above the rating;
  xb_f rises 0.10 to 0.12 V above VDDH as A_F falls. When A_R falls, the input also couples through MND_R
  into x_r: -0.39 V at 18.6 ps and -0.28 V at 96.6 ps input slew in a schematic probe (tt 27 C 3.3 V, one
  rail, decks outside the repository). At 3.6 V every off sg13_hv device already sits at its rating, so
  any overshoot fails. The kit's sg13g2_LevelUp (its CDL in sg13g2_io) through the same check gave 1.157
  (a run of src/clockless_bridge/device_voltage.py on it, folder outside the repository). In the same
  schematic probe a weak complement NMOS (MNI 0.15 / 0.3 um) kept xb_r within 0.04 V of VSS with no cost in
  delay, leaving x_r's undershoot from the input edge, which only the cascode of architecture section 3
  removes (signoff/pending clockless_bridge:spec:device_voltage_vddh; review row W39).
- With VDD off and VDDH 3.6 V (supply_off, `make signoff` of .ci/run on a clean clone of 48c2190): at
  125 C both outputs of the power-up instance are still rising 2.8 us after VDDH is up (1.567 to 1.575 V at
  tt and ss, a level that a 3.3 V input reads as neither 0 nor 1), and with VDD off longer they reach
  VDDH, so the pair reads 11; at -40 C they stay at 0 V; a latch that loses VDD while DATA1 is held keeps
  10 (Y_T 3.6 V); 3 us after VDD ramps up with NULL at the inputs the outputs are 00 (under 0.25 uV). The datasheet states the outputs are undefined while VDD is off; LSUPI_DR_1
  (release 2) clamps from the VDDH side.
- Duty-cycle distortion is compared once with lsup_delay (its fall delay less its rise delay, ss 125 C
  3.0 V, rail T: 993.088 - 709.133 = 283.955 ps; the dcd bench 283.954 ps), and the static current with
  a second simulation of each device alone (tt 125 C 3.0 V: VDDH 0.25841 and 0.23431 nA, VDD 1.121 and
  2.894 nA a rail in states 0 and 1; the bench 0.25841, 0.23432, 1.12099, 2.89411 nA): both in the benches'
  headers.
- The flip bench's operating point converges only by ngspice's transient fallback (signoff's note): the
  latch has two stable states; the bench judges each rail only from 20 ns after its first edge.

## ncl_fa1 (block, not built)

Review case 3: no buffer may be inserted on a 3.3 V net. The flow is run with output-port buffering
off and dont_touch on every shifter output net, and a check of the routed netlist that each 3.3 V net
joins only a shifter output and its port (pending).
