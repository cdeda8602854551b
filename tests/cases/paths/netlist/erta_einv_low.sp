.subckt erta_einv_low Q D OE_N VDD VSS
.ends
