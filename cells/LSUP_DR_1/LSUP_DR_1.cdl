* LSUP_DR_1: dual-rail up-shifter from the 1.2 V core (VDD) to 3.3 V (VDDH), drive 1: Y_T = A_T, Y_F = A_F,
* each rail shifted on its own so that NULL (00) passes as 00 (architecture section 2).
* Per rail (architecture section 3): a 1.2 V inverter for the complement (thin oxide, at VDD); two thick-oxide
* pull-downs sg13_hv_nmos, one on the input and one on its complement; cross-coupled sg13_hv_pmos loads at
* VDDH; a VDDH output inverter. The latch node x_R is pulled down while A_R = 1, so Y_R = !x_R = A_R.
* Sizes: from the LSUP_DR_1 sizing sweep, point d3.6x4_p0.30l0.40_o1.00_1.20 (VDD 1.08 V, VDDH 3.6 V, -40 C,
* ss and sf): pull-downs 3.6/0.45 um in 4 fingers of 0.9 um, loads 0.3/0.4 um, output inverter 1.0/0.45 um N
* in 2 fingers, 1.2/0.4 um P; 1.2 V inverter 0.74/0.13 um N, 1.12/0.13 um P.
* Written from the circuit, not from the layout. Each device's part is the comment after '$'.
.SUBCKT LSUP_DR_1 A_T A_F Y_T Y_F VDD VDDH VSS
*.PININFO A_T:I A_F:I Y_T:O Y_F:O VDD:B VDDH:B VSS:B
MNI_T ab_t A_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ rail T: 1.2 V complement inverter
MPI_T ab_t A_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ rail T: 1.2 V complement inverter
MND_T x_t A_T VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=4 m=1 $ rail T: pull-down of x_t on the input
MNDB_T xb_t ab_t VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=4 m=1 $ rail T: pull-down of xb_t on the complement
MPL_T x_t xb_t VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 $ rail T: cross-coupled load of x_t
MPLB_T xb_t x_t VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 $ rail T: cross-coupled load of xb_t
MNO_T Y_T x_t VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1 $ rail T: VDDH output inverter
MPO_T Y_T x_t VDDH VDDH sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 $ rail T: VDDH output inverter
MNI_F ab_f A_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 $ rail F: 1.2 V complement inverter
MPI_F ab_f A_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 $ rail F: 1.2 V complement inverter
MND_F x_f A_F VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=4 m=1 $ rail F: pull-down of x_f on the input
MNDB_F xb_f ab_f VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=4 m=1 $ rail F: pull-down of xb_f on the complement
MPL_F x_f xb_f VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 $ rail F: cross-coupled load of x_f
MPLB_F xb_f x_f VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1 $ rail F: cross-coupled load of xb_f
MNO_F Y_F x_f VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2 m=1 $ rail F: VDDH output inverter
MPO_F Y_F x_f VDDH VDDH sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1 $ rail F: VDDH output inverter
.ENDS LSUP_DR_1
