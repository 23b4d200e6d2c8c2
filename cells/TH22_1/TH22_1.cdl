* TH22_1: static NCL threshold gate, 2 of 2, with hysteresis (C-element), drive 1.
* Thesis "Null Convention Logic Circuits for Asynchronous Computer Architecture", section 2.2.3.3 and
* Table 7 row 2: Set = AB, Hold1 = A + B, Reset = A'B', Hold0 = A' + B'.
* YB is pulled down by Set + Hold1.Y and up by Reset + Hold0.Y'; the output inverter drives Y and feeds it
* back to the Hold networks (the keeper). Written from the circuit, not from the layout.
* Sizes (spec/cells.md, reports/sizing_TH22_1.md): Set and Reset are single series stacks at the widths
* the sizing sweep picked; Hold1.Y and Hold0.Y' are two series pairs each (B.Y + A.Y), at the least
* contacted width 0.30 um; the output inverter equals sg13g2_inv_1 (0.74 / 1.12 um).
* Each device's term is the comment after '$'.
.SUBCKT TH22_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1 B VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: B of A.B
MN2 YB A n1 VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1 $ Set: A of A.B
MN3 m1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: A of A.Y
MN4 YB Y m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of A.Y
MN5 m2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: B of B.Y
MN6 YB Y m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of B.Y
MN7 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ output inverter
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: B' of A'.B'
MP2 YB A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A' of A'.B'
MP3 q1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: A' of A'.Y'
MP4 YB Y q1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of A'.Y'
MP5 q2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: B' of B'.Y'
MP6 YB Y q2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of B'.Y'
MP7 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ output inverter
.ENDS TH22_1
