* TH22R_1: static NCL threshold gate, 2 of 2, with hysteresis, that resets to NULL (Y = 0 while
* RESET_B = 0), drive 1. The register gate of an NCL pipeline (architecture sections 2 and 3).
* TH22 (thesis "Null Convention Logic Circuits for Asynchronous Computer Architecture", section 2.2.3.3
* and Table 7 row 2): Set = AB, Hold1 = A + B, Reset = A'B', Hold0 = A' + B'.
* With RESET_B: YB is pulled down by (Set + Hold1.Y).RESET_B and up by Reset + Hold0.Y' + RESET_B'.
* While RESET_B = 0 the reset PMOS MP8 forces YB to VDD and the reset NMOS MN8 cuts the whole pull-down
* network from YB, so no path joins VDD and VSS (architecture section 3); Y = 0 follows through the
* output inverter, and Hold0.Y' then holds YB too.
* Sizes (spec/cells.md): Set, Reset, Hold and the output inverter as TH22_1; MN8 0.74 um, the widest NMOS
* of a _1 cell, since every pull-down path runs through it; MP8 0.50 um, which only charges YB.
* Written from the circuit, not from the layout. Each device's term is the comment after '$'.
.SUBCKT TH22R_1 A B RESET_B Y VDD VSS
*.PININFO A:I B:I RESET_B:I Y:O VDD:B VSS:B
MN1 n1 B VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of A.B
MN2 x A n1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: A of A.B
MN3 m1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: A of A.Y
MN4 x Y m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of A.Y
MN5 m2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: B of B.Y
MN6 x Y m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of B.Y
MN8 YB RESET_B x VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ reset: RESET_B in series with Set + Hold1.Y
MN7 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ output inverter
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: B' of A'.B'
MP2 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A' of A'.B'
MP3 q1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: A' of A'.Y'
MP4 YB Y q1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of A'.Y'
MP5 q2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: B' of B'.Y'
MP6 YB Y q2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of B'.Y'
MP8 YB RESET_B VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1 $ reset: RESET_B' in parallel with Reset + Hold0.Y'
MP7 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ output inverter
.ENDS TH22R_1
