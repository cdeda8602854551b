.subckt erta_einv_high Q EN D VDD VSS
.ends
