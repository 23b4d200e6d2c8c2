* device_voltage test case: good.spice with X3 of an unknown model sg13_hv_pmos_x: must fail
* (line 2 of good.spice) another subcircuit before it, whose devices must not be read.
.subckt OTHER A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
.subckt LSUP_DR_1 A_T A_F Y_T Y_F VDD VDDH VSS
X0 ab_t A_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 ab_t A_T VDD__1 VDD sg13_lv_pmos
+ w=1.12u l=0.13u
X2 x_t A_T VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=4
X3 Y_T x_t VDDH VDDH sg13_hv_pmos_x w=1.5u l=0.4u $ a comment after the device
MNO_T Y_T x_t VSS VSS sg13_hv_nmos w=0.74u l=0.45u
Rw0 VDD VDD__1 12.5
C0 x_t VSS 0.3f
.ends LSUP_DR_1
