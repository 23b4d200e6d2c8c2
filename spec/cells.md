# Cells of release 1

Function, pins, sizes with their reasons, and the nearest kit cell of each cell. Template numbers are in
spec/template.md (generated from spec/template.toml). Rules are those of "SG13G2 Layout Rules" Rev. 0.4;
the thesis is "Null Convention Logic Circuits for Asynchronous Computer Architecture".

Built: TH22_1. Not built yet, each a row of signoff/pending: TH23_1, TH34W2_1, TH22R_1, ISO_NULL_1,
LSUP_DR_1. Their entries below hold the rules that bind them already.

## Sizing rules of every static NCL gate

- Output inverter of a _1 cell = sg13g2_inv_1: NMOS 0.74 um, PMOS 1.12 um, L 0.13 um (architecture
  section 3).
- Set and Reset paths no weaker than one NMOS 0.74 um or PMOS 1.12 um device. A series stack of n
  devices is sized n times wide (equal on-resistance, first-order); where n x 0.74 um exceeds the NMOS
  band (nmos.w_max 0.74 um) the stack is drawn as parallel stacks of 0.74 um devices.
- Hold1 and Hold0 devices only keep a state that Set or Reset made. Hold0 is the complement of Set and
  Hold1 that of Reset, so a Hold network never conducts against the opposite Set or Reset network; they
  fight nothing and take the least width that holds a contact, hold.w = Cnt.a + 2 Cnt.c = 0.30 um.
  Whether that holds a state for 100 us at ss 125 C is the keeper_hold row (pending).
- Gate length 0.13 um (Gat.a1, Gat.a2) for every sg13_lv device.

## TH22_1

Static NCL threshold gate, 2 of 2, with hysteresis (C-element); thesis section 2.2.3.3 and Table 7 row 2.

| pin | direction | function |
|---|---|---|
| A, B | input | |
| Y | output | Y = 1 when A = B = 1; Y = 0 when A = B = 0; otherwise Y holds |
| VDD, VSS | supply | 1.2 V core |

Set = AB, Hold1 = A + B, Reset = A'B', Hold0 = A' + B'. YB is pulled down by Set + Hold1.Y and up by
Reset + Hold0.Y'; Y = not YB. Hold1.Y is drawn as B.Y + A.Y (two series pairs) so that one diffusion
strip a band holds all 18 devices (cells/TH22_1/TH22_1.cdl; each device's term is beside it).

| devices | term | W um | reason |
|---|---|---|---|
| MN1-MN4 | Set, two parallel stacks A.B | 0.74 each | each stack 0.74/0.74 in series, two in parallel: 1.48/1.48 in series = one 0.74 um device |
| MP1-MP4 | Reset, two parallel stacks A'.B' | 1.12 each | as above: one 1.12 um device |
| MN5-MN8 | Hold1 (B.Y, A.Y) | 0.30 | hold.w: keeps a state, fights nothing |
| MP5-MP8 | Hold0 (B'.Y', A'.Y') | 0.30 | hold.w |
| MN9, MP9 | output inverter | 0.74, 1.12 | sg13g2_inv_1 |

Layout (cells/TH22_1/layout.py): 10 sites, 4.80 x 3.78 um = 18.144 um2 (signoff figure
TH22_1.area_um2 of `signoff run signoff/clockless_bridge.toml`). Nearest kit cell: sg13g2_and2_1,
5 sites, 2.40 x 3.78 um = 9.072 um2 (SIZE in the kit's sg13g2_stdcell.lef): TH22_1 is 2.00 times its
area, for 18 devices against 6. The kit's deck holds gates 0.30 um from the pSD edges (pSD.i, pSD.j),
which leaves 0.96 um between the NMOS and PMOS bands and so two contacted channel tracks
(spec/template.md); the column order (inverter at the left end, the Hold pairs, then the Set and Reset
stacks) lets A, B, Y and YB share them, with one node 0.65 um wide (gap.two_pads) and YB's NMOS and PMOS
links joined by a Metal1 column right of the strip. An arrangement with the inverter at the right end
took 11 sites.
Pins: Y at (0.96, 2.10) um, A at (2.40, 1.68) um, B at (3.36, 2.10) um, each with room for a Via1 on a
Metal2 x track and a Metal1 y track.

## TH23_1 (not built)

Table 7 row 4; inputs A, B, C; Set = AB + AC + BC, Hold1 = A + B + C. Nearest kit cell sg13g2_a21o_1.

## TH34W2_1 (not built)

Table 7 row 13; A carries weight 2; Set = AB + AC + AD + BCD, Hold1 = A + B + C + D. Nearest kit cell
sg13g2_a221oi_1. Area goal: at most 14 sites (6.72 um).

## TH22R_1 (not built)

Pins A, B, RESET_B, Y. Y = 0 while RESET_B = 0, otherwise TH22. The reset device forces YB and cuts the
opposing network: no path from VDD to VSS during reset. Nearest kit cell sg13g2_dlhrq_1.

## ISO_NULL_1 (not built)

Pins A_T, A_F, ISO, Y_T, Y_F. Y_T = A_T & !ISO, Y_F = A_F & !ISO; static CMOS, one ISO inverter shared.
Nearest kit cell: two sg13g2_and2_1.

- It clamps the pair to NULL while VDD is up. It does not protect the 3.3 V side while VDD is off:
  LSUP_DR_1's outputs are then undefined, possibly 11 (design review DR1; bench supply_off).
- When ISO may change (review case 2): ISO may rise only while every output pair it clamps is NULL and
  the receiver's acknowledge KI is held at 0; it may fall at any time. Raising it while a pair holds
  DATA that the receiver has already taken makes the receiver see a false NULL, and the same DATA again
  when ISO falls. The handshake bench's stop-and-restart case checks the token count (pending).

## LSUP_DR_1 (not built)

Double-height dual-rail up-shifter, 1.2 V to 3.3 V, each rail shifted on its own (NULL = 00 passes).
Floorplan numbers in spec/template.md, section double. Review case 1: the 3.3 V NWell keeps
double.nw33_inset = 0.39 um from the top and bottom outline (two shifters stacked stay NW.b apart; the
outer VSS tap stays NW.f away) and ThickGateOx keeps double.tgo_inset = 0.43 um from every edge (mirrored
neighbours stay TGO.e apart); DRC of shifters stacked and side by side in both flips is pending.

## ncl_fa1 (block, not built)

Review case 3: no buffer may be inserted on a 3.3 V net. The flow is run with output-port buffering
off and dont_touch on every shifter output net, and a check of the routed netlist that each 3.3 V net
joins only a shifter output and its port (pending).
