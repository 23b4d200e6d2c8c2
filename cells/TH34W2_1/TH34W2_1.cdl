* TH34W2_1: static NCL threshold gate, 3 of 4 with A of weight 2, with hysteresis, drive 1.
* Thesis "Null Convention Logic Circuits for Asynchronous Computer Architecture", section 2.2.3.3 and
* Table 7 row 13: Set = AB + AC + AD + BCD, Hold1 = A + B + C + D, Reset = A'B'C'D',
* Hold0 = (A' + B')(A' + C')(A' + D')(B' + C' + D').
* YB is pulled down by Set + Hold1.Y, which is "weights A 2, B, C, D 1, Y 2 sum to 3 or more", and pulled
* up by Reset + Hold0.Y', "the same weights of A', B', C', D', Y' sum to 5 or more"; the output inverter
* drives Y and feeds it back (the keeper). Written from the circuit, not from the layout.
* NMOS network (10 devices): B.C.D + Y.A + (A + Y)(B + C + D).
* PMOS network (10 devices): A'.Y'.(B' + C' + D') + B'.C'.D'.(A' + Y'); Reset A'B'C'D' is one series stack
* B'.C'.D'.A'.
* Sizes (spec/cells.md): Set devices 0.58 um, as TH22_1 and TH23_1 (the TH22 sizing sweep's point,
* reports/sizing_TH22_1.md); Reset devices 1.01 um, the widest PMOS that an edge wire passes
* (edgewire.pass_p_w_max); devices that only serve Hold1.Y or Hold0.Y' at hold.w 0.30 um; the output
* inverter equals sg13g2_inv_1.
* Each device's term is the comment after '$'.
.SUBCKT TH34W2_1 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN1 m4 B VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of B.C.D
MN2 m3 C m4 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: C of B.C.D
MN3 YB D m3 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: D of B.C.D
MN4 YB Y m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: Y of Y.A
MN5 m2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: A of Y.A
MN6 m1 B VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of A.B; Hold1.Y: B of Y.B
MN7 m1 C VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: C of A.C; Hold1.Y: C of Y.C
MN8 m1 D VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: D of A.D; Hold1.Y: D of Y.D
MN9 YB A m1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: A of A.B, A.C, A.D
MN10 YB Y m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1.Y: Y of Y.B, Y.C, Y.D
MN11 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ output inverter
MP1 p1 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': B' of A'.Y'.B'
MP2 p1 C VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': C' of A'.Y'.C'
MP3 p1 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': D' of A'.Y'.D'
MP4 p2 Y p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': Y' of A'.Y'.(B' + C' + D')
MP5 YB A p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': A' of A'.Y'.(B' + C' + D')
MP6 YB B q2 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1 $ Reset: B' of A'.B'.C'.D'; Hold0.Y': B' of B'.C'.D'.Y'
MP7 q2 C q1 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1 $ Reset: C'; Hold0.Y': C' of B'.C'.D'.Y'
MP8 q1 D q0 VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1 $ Reset: D'; Hold0.Y': D' of B'.C'.D'.Y'
MP9 q0 A VDD VDD sg13_lv_pmos w=1.01u l=0.13u ng=1 m=1 $ Reset: A' of A'.B'.C'.D'
MP10 q0 Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0.Y': Y' of B'.C'.D'.Y'
MP11 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ output inverter
.ENDS TH34W2_1
