* ISO_NULL_1: dual-rail NULL clamp, drive 1: Y_T = A_T & !ISO, Y_F = A_F & !ISO. ISO = 1 holds the pair
* at NULL (00) while VDD is up (architecture section 2). Static CMOS: one ISO inverter (ISO to ISOB)
* shared by two AND functions, each a NAND of its rail and ISOB and an output inverter (architecture
* section 3).
* Sizes (spec/cells.md): each NAND stage and output inverter as the kit's sg13g2_and2_1 (NMOS 0.64 um in
* series, PMOS 0.84 um in parallel; output 0.74 / 1.12 um); the ISO inverter at the NAND stage's widths
* (0.64 / 0.84 um).
* Written from the circuit, not from the layout. Each device's part is the comment after '$'.
.SUBCKT ISO_NULL_1 A_T A_F ISO Y_T Y_F VDD VSS
*.PININFO A_T:I A_F:I ISO:I Y_T:O Y_F:O VDD:B VSS:B
MN1 ISOB ISO VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 $ ISO inverter
MP1 ISOB ISO VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ ISO inverter
MN2 t1 A_T VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 $ rail 1 NAND: A_T (at VSS)
MN3 nt ISOB t1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 $ rail 1 NAND: ISOB
MP2 nt A_T VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ rail 1 NAND: A_T
MP3 nt ISOB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ rail 1 NAND: ISOB
MN4 Y_T nt VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ rail 1 output inverter
MP4 Y_T nt VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ rail 1 output inverter
MN5 f1 A_F VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 $ rail 0 NAND: A_F (at VSS)
MN6 nf ISOB f1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 $ rail 0 NAND: ISOB
MP5 nf A_F VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ rail 0 NAND: A_F
MP6 nf ISOB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 $ rail 0 NAND: ISOB
MN7 Y_F nf VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ rail 0 output inverter
MP7 Y_F nf VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ rail 0 output inverter
.ENDS ISO_NULL_1
