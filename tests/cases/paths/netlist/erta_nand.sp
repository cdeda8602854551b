.subckt erta_nand ZN I1 I2 VDD VSS
.ends
