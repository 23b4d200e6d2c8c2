# LSUP_DR_1 sizing sweep

Run: `build/venv/bin/python benches/sizing/lsup_sweep.py --run final` (5 min 39 s wall, 2 ngspice at a time, one thread each), tree at commit 1803ce7 (`git rev-parse --short HEAD`; the working tree was not clean: LSUP_DR_1's files untracked, other edits of this issue uncommitted). Simulator ngspice-45, the kit's PSP models through its .spiceinit (OSDI), PDK=ihp-sg13g2. 95 runs (19 points x 5 corners); each transient 4120 time points (10 ps step and bound over 41 ns). The tables below are that run's printed figures (its build/sizing_lsup/final/figures.json, not committed). The chosen point through the characteriser's runner, which the sweep uses since (`PYTHONPATH=src build/venv/bin/python benches/sizing/lsup_sweep.py --run refactor_check --points 3.6:4:0.3:1.0:1.2:0.4`, on the tree of 48c2190 with that change): the same figures at every corner, to the 0.1 ps and 0.1 pA printed.

## Bench

- One rail of LSUP_DR_1 (architecture section 3; the rails are identical), the CDL's devices as kit subcircuits. Y loaded with 23.4 fF; A an ideal ramp 0-100 % in 161.0 ps (96.6 ps 20-80 %), the Liberty table entry (1, 1). A's level is VDD x a unit ramp, so the 1.2 V inverter's VDD moves with it.
- Delay: 50 % VDD at A to 50 % VDDH at Y; rise = A rising (Y rising), fall = A falling. A rises at 1 ns and falls at 21 ns; stop 41 ns.
- Flip: the latch starts at x = VDDH, xb = 0 (.ic); Y read at 0.9, 21 and 41 ns must be below, above, below VDDH / 2 (both edges flipped within 20 ns). Flip margin = 1.08 V minus the lowest level of a scan down from 1.08 V in 10 mV steps that still flips; the scan stops at its first failing level (floor 0.40 V).
- Static current: operating point at A = 0 and A = 1, current drawn from VDDH plus from VDD, one rail.
- Corners (cornerMOSlv.lib and cornerMOShv.lib, same section): tt27 = mos_tt 27 C, VDD 1.2 V, VDDH 3.3 V; tt125 = mos_tt 125 C, 1.2 V, 3.3 V; ss_m40 = mos_ss -40 C, 1.08 V, 3.6 V; sf_m40 = mos_sf -40 C, 1.08 V, 3.6 V; ss_125 = mos_ss 125 C, 1.08 V, 3.0 V (design review DR2).
- Area proxy, one rail: hv W = summed W of the six sg13_hv devices; gate um2 = summed W x L of all eight.
- Point names: d<W>x<ng> pull-downs MND, MNDB (L 0.45 um); p<W>l<L> loads MPL, MPLB (ng 1); o<Wn>_<Wp> output inverter MNO (L 0.45 um, fingers at most 0.9 um) and MPO (L 0.40 um, fingers at most 1.5 um). Fixed: MNI 0.74/0.13 um, MPI 1.12/0.13 um (sg13g2_inv_1's sizes). Pull-down fingers at most 0.9 um; thick-oxide L at least 0.45 um (NMOS), 0.40 um (PMOS) ("SG13G2 Layout Rules" 5.8, Gat.a3, Gat.a4).

## Figures

Delays in ps; margin in mV; I = VDDH + VDD current of one rail at A = 0 (a0) and A = 1 (a1).

| point | hv W um | gate um2 | margin ss mV | margin sf mV | tt27 rise ps | tt27 fall ps | ss_m40 rise ps | ss_m40 fall ps | sf_m40 rise ps | sf_m40 fall ps | ss_125 rise ps | ss_125 fall ps | I27 a0 pA | I27 a1 pA | I125 a0 nA | I125 a1 nA |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d2.7x3_p0.30l0.40_o0.60_1.20 | 7.80 | 3.66 | 140 | 150 | 357.0 | 509.7 | 602.1 | 694.5 | 578.9 | 637.9 | 699.6 | 883.9 | 36.7 | 50.4 | 1.37 | 3.09 |
| d2.7x3_p0.30l0.40_o1.00_2.00 | 9.00 | 4.16 | 140 | 140 | 350.5 | 523.2 | 645.8 | 716.8 | 632.0 | 659.4 | 729.1 | 911.9 | 36.9 | 50.4 | 1.43 | 3.12 |
| d2.7x3_p0.30l0.80_o0.60_1.20 | 7.80 | 3.90 | 190 | 210 | 335.0 | 727.0 | 547.5 | 795.2 | 474.3 | 684.9 | 607.4 | 1218.4 | 36.6 | 50.3 | 1.33 | 3.05 |
| d2.7x3_p0.30l0.80_o1.00_2.00 | 9.00 | 4.40 | 190 | 210 | 319.7 | 782.2 | 576.6 | 829.5 | 507.3 | 713.3 | 610.1 | 1316.1 | 36.8 | 50.3 | 1.38 | 3.08 |
| d3.6x4_p0.30l0.40_o0.60_1.20 | 9.60 | 4.47 | 180 | 190 | 310.1 | 508.8 | 455.6 | 625.9 | 409.4 | 536.9 | 557.4 | 837.9 | 36.8 | 50.5 | 1.41 | 3.13 |
| d3.6x4_p0.30l0.40_o1.00_2.00 | 10.80 | 4.97 | 180 | 190 | 287.3 | 521.5 | 468.0 | 637.9 | 433.2 | 544.0 | 550.2 | 862.4 | 37 | 50.5 | 1.46 | 3.16 |
| d3.6x4_p0.30l0.80_o0.60_1.20 | 9.60 | 4.71 | 220 | 240 | 299.8 | 737.6 | 429.1 | 765.5 | 364.1 | 652.2 | 513.8 | 1220.4 | 36.7 | 50.4 | 1.36 | 3.09 |
| d3.6x4_p0.30l0.80_o1.00_2.00 | 10.80 | 5.21 | 220 | 240 | 271.6 | 792.1 | 430.5 | 799.3 | 373.8 | 680.4 | 490.9 | 1317.9 | 36.9 | 50.4 | 1.42 | 3.11 |
| d4.5x5_p0.30l0.40_o0.60_1.20 | 11.40 | 5.28 | 210 | 220 | 290.1 | 527.9 | 398.1 | 629.8 | 346.6 | 527.2 | 500.2 | 858.5 | 36.9 | 50.6 | 1.45 | 3.17 |
| d4.5x5_p0.30l0.40_o1.00_2.00 | 12.60 | 5.78 | 210 | 220 | 258.3 | 539.1 | 392.2 | 638.8 | 353.7 | 531.3 | 472.2 | 880.4 | 37.1 | 50.7 | 1.5 | 3.2 |
| d4.5x5_p0.30l0.80_o0.60_1.20 | 11.40 | 5.52 | 240 | 270 | 283.9 | 770.5 | 381.2 | 785.7 | 318.7 | 664.6 | 473.8 | 1274.9 | 36.8 | 50.5 | 1.4 | 3.13 |
| d4.5x5_p0.30l0.80_o1.00_2.00 | 12.60 | 6.02 | 240 | 260 | 248.6 | 823.4 | 367.5 | 818.4 | 316.0 | 692.1 | 435.1 | 1369.8 | 37 | 50.6 | 1.46 | 3.15 |
| d3.6x4_p0.30l0.40_o1.00_1.20 | 10.00 | 4.65 | 180 | 190 | 327.1 | 465.8 | 493.8 | 581.8 | 443.6 | 496.7 | 597.9 | 776.5 | 36.8 | 50.5 | 1.41 | 3.16 |
| d4.5x5_p0.40l0.40_o0.60_1.20 | 11.60 | 5.36 | 180 | 180 | 303.1 | 495.0 | 442.8 | 629.9 | 402.0 | 544.6 | 544.5 | 821.0 | 36.9 | 50.6 | 1.44 | 3.17 |
| d4.5x5_p0.40l0.40_o1.00_1.20 | 12.00 | 5.54 | 180 | 180 | 317.4 | 449.5 | 475.3 | 583.6 | 431.6 | 502.2 | 578.8 | 756.1 | 36.9 | 50.7 | 1.44 | 3.19 |
| d5.4x6_p0.50l0.40_o0.60_1.20 | 13.60 | 6.25 | 180 | 180 | 295.1 | 482.9 | 425.2 | 627.6 | 388.2 | 546.0 | 525.7 | 801.6 | 37 | 50.7 | 1.48 | 3.21 |
| d5.4x6_p0.50l0.40_o1.00_1.20 | 14.00 | 6.43 | 180 | 180 | 307.3 | 436.1 | 453.4 | 580.2 | 414.0 | 502.3 | 555.3 | 735.1 | 37 | 50.8 | 1.48 | 3.23 |
| d3.6x4_p0.30l0.50_o0.60_1.20 | 9.60 | 4.53 | 190 | 200 | 305.4 | 562.3 | 449.9 | 655.8 | 399.0 | 558.1 | 536.2 | 928.4 | 36.7 | 50.4 | 1.38 | 3.11 |
| d3.6x4_p0.40l0.40_o0.60_1.20 | 9.80 | 4.55 | 150 | 150 | 330.6 | 484.3 | 531.6 | 659.2 | 512.6 | 604.5 | 629.8 | 831.1 | 36.8 | 50.5 | 1.4 | 3.13 |

## Criterion

Among the points that flip with at least 150 mV of margin at both ss and sf -40 C (1.08 V, 3.6 V): the least hv width of those meeting the tt delay goal (slower edge at most 0.25 ns); no point meets it (least 436.1 ps, d5.4x6_p0.50l0.40_o1.00_1.20), so among those with hv width at most 10.0 um a rail, the least tt slower edge (to 1 ps), then the least hv width. Chosen: d3.6x4_p0.30l0.40_o1.00_1.20 (tt slower edge 465.8 ps at 10.00 um; next within the budget d3.6x4_p0.40l0.40_o0.60_1.20, 484.3 ps at 9.80 um, and d3.6x4_p0.30l0.40_o0.60_1.20, 508.8 ps at 9.60 um). Wider points gain little: 14.00 um buys 436.1 ps (6 % faster for 40 % more hv width).

## Chosen sizes (each rail)

| device | type | w um | l um | ng |
|---|---|---|---|---|
| MNI_R | sg13_lv_nmos | 0.74 | 0.13 | 1 |
| MPI_R | sg13_lv_pmos | 1.12 | 0.13 | 1 |
| MND_R | sg13_hv_nmos | 3.6 | 0.45 | 4 (0.9 a finger) |
| MNDB_R | sg13_hv_nmos | 3.6 | 0.45 | 4 (0.9 a finger) |
| MPL_R | sg13_hv_pmos | 0.3 | 0.40 | 1 |
| MPLB_R | sg13_hv_pmos | 0.3 | 0.40 | 1 |
| MNO_R | sg13_hv_nmos | 1.0 | 0.45 | 2 (0.5 a finger) |
| MPO_R | sg13_hv_pmos | 1.2 | 0.40 | 1 |

Topology unchanged (architecture section 3); the cascode alternative was not needed.

## Chosen point at each corner

| corner | flip margin mV | lowest level V | rise ps | fall ps | I VDDH a0 | I VDD a0 | I VDDH a1 | I VDD a1 |
|---|---|---|---|---|---|---|---|---|
| ss -40 C, 1.08 / 3.6 V | 180 | 0.90 | 493.8 | 581.8 | 0.013 pA | 2.63 pA | 0.013 pA | 0.026 pA |
| sf -40 C, 1.08 / 3.6 V | 190 | 0.89 | 443.6 | 496.7 | 0.53 pA | 14.7 pA | 0.12 pA | 4.06 pA |
| tt 27 C, 1.2 / 3.3 V | - | - | 327.1 | 465.8 | 1.00 pA | 35.8 pA | 0.79 pA | 49.8 pA |
| tt 125 C, 1.2 / 3.3 V | - | - | 382.2 | 551.3 | 0.286 nA | 1.12 nA | 0.263 nA | 2.89 nA |
| ss 125 C, 1.08 / 3.0 V | - | - | 597.9 | 776.5 | 68.5 pA | 123 pA | 53.5 pA | 436 pA |

## Goals (issue), chosen point

- Flip with margin at ss and sf -40 C: met, 180 and 190 mV (bound 150 mV).
- Delay at tt at most 0.25 ns: missed, rise 327.1 ps, fall 465.8 ps. The fall (x charged through the 0.3 um load against the output inverter's gates) stays at 436 to 823 ps over all 19 points; widening the loads needs wider pull-downs for the same margin (p0.40 with d3.6 drops the margin to 150 mV).
- Static current at 27 C at most 1 nA a rail: met, 36.8 pA (A = 0) and 50.6 pA (A = 1), mostly from VDD. At tt 125 C 1.41 nA and 3.16 nA (no goal stated).
- Area at most 70 um2 for both rails: a layout figure, not this sweep's: the drawn cell takes 25 sites, 90.72 um2 (spec/cells.md, LSUP_DR_1). Proxy for both rails: hv width 20.0 um, gate area 9.30 um2; 19 sites x 0.48 um x 7.56 um = 68.9 um2.

## Open

- Corners not run: ff and fs, VDDH 3.0 V at -40 C, VDD 1.32 V; leakage at ff 125 C.
- The bench is a one-rail copy of the schematic with the CDL's sizes (tests check the CDL matches the chosen point), not the CDL itself nor the extracted layout; no wire capacitance.
- Whether the devices fit 19 sites is for the layout.
