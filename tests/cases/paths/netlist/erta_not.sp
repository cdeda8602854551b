.subckt erta_not ZN I VDD VSS
.ends
