* TH23_1: static NCL threshold gate, 2 of 3, with hysteresis, drive 1.
* Thesis "Null Convention Logic Circuits for Asynchronous Computer Architecture", section 2.2.3.3 and
* Table 7 row 4: Set = AB + AC + BC, Hold1 = A + B + C, Reset = A'B'C', Hold0 = A'B' + A'C' + B'C'.
* YB is pulled down by Set + Hold1.Y, which is "2 or more of A, B, C, Y", and pulled up by
* Reset + Hold0.Y', which is "3 or more of A', B', C', Y'"; the output inverter drives Y and feeds it back
* (the keeper). Written from the circuit, not from the layout.
* NMOS network (Table 7's optimised column, 8 devices): AB + (A + B)(C + Y) + CY.
* PMOS network (8 devices): Y'C'(A' + B') + A'B'(C' + Y'); Reset A'B'C' is one series stack C'.A'.B'.
* Sizes (spec/cells.md): Set devices 0.58 um and Reset devices 1.12 um, the TH22 sizing sweep's point
* (reports/sizing_TH22_1.md), one stack each; MP5 1.01 um (a Y pad below it, spec/cells.md); devices that
* only serve Hold1.Y or Hold0.Y' at hold.w 0.30 um; the output inverter equals sg13g2_inv_1.
* Each device's term is the comment after '$'.
.SUBCKT TH23_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN1 n1 B VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of A.B
MN2 YB A n1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: A of A.B
MN3 YB B n2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of B.C; Hold1.Y: B of B.Y
MN4 n2 C VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: C of A.C and B.C
MN5 n2 Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: Y of A.Y and B.Y
MN6 YB A n2 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: A of A.C; Hold1.Y: A of A.Y
MN7 YB Y n3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: Y of C.Y
MN8 n3 C VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: C of C.Y
MN9 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ output inverter
MP1 p4 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': B' of B'.C'.Y'
MP2 p4 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': A' of A'.C'.Y'
MP3 p3 Y p4 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': Y' of A'.C'.Y' and B'.C'.Y'
MP4 YB C p3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': C' of A'.C'.Y' and B'.C'.Y'
MP5 YB B p1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1 $ Reset: B' of A'.B'.C'; Hold0.Y': B' of A'.B'.Y'
MP6 p1 A p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A' of A'.B'.C'; Hold0.Y': A' of A'.B'.Y'
MP7 p2 Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': Y' of A'.B'.Y'
MP8 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: C' of A'.B'.C'
MP9 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ output inverter
.ENDS TH23_1
