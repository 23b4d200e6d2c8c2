* Reference row of the TH22 sizing sweep: the 18-device TH22_1 as drawn in 10 sites at commit 084df76
* (cells/TH22_1/TH22_1.cdl of that commit, subcircuit renamed TH22_ref18; devices and sizes unchanged).
* TH22_ref18: static NCL threshold gate, 2 of 2, with hysteresis (C-element), drive 1.
* Thesis "Null Convention Logic Circuits for Asynchronous Computer Architecture", section 2.2.3.3 and
* Table 7 row 2: Set = AB, Hold1 = A + B, Reset = A'B', Hold0 = A' + B'.
* YB is pulled down by Set + Hold1.Y and up by Reset + Hold0.Y'; the output inverter drives Y and feeds it
* back to the Hold networks (the keeper). Written from the circuit, not from the layout.
* Sizes (spec/cells.md): Set and Reset are two parallel stacks of two devices, each as wide as the
* inverter's device, so each path is no weaker than one NMOS 0.74 um or PMOS 1.12 um device; Hold devices
* only keep a state and are 0.30 um; the output inverter equals sg13g2_inv_1 (0.74 / 1.12 um).
* Each device's term is the comment after '$'.
.SUBCKT TH22_ref18 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 n1a B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ Set: A.B, stack 1
MN2 YB A n1a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ Set: A.B, stack 1
MN3 YB A n1b VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ Set: A.B, stack 2
MN4 n1b B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ Set: A.B, stack 2
MN5 m2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: B of (A + B).Y
MN6 YB Y m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of B.Y
MN7 YB Y m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: Y of A.Y
MN8 m1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1 $ Hold1: A of (A + B).Y
MN9 Y YB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ output inverter
MP1 p1a B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A'.B', stack 1
MP2 YB A p1a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A'.B', stack 1
MP3 YB A p1b VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A'.B', stack 2
MP4 p1b B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ Reset: A'.B', stack 2
MP5 q2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: B' of (A' + B').Y'
MP6 YB Y q2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of B'.Y'
MP7 YB Y q1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: Y' of A'.Y'
MP8 q1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 $ Hold0: A' of (A' + B').Y'
MP9 Y YB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ output inverter
.ENDS TH22_ref18
