* device_voltage test case: a cell with a resistor and no device: must fail
.subckt LSUP_DR_1 A_T A_F Y_T Y_F VDD VDDH VSS
Rw0 VDD VDDH 1
.ends
