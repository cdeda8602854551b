* erta unknown subcircuit
Xdut out in vdd 0 sg13g2_nosuch_1
Vdd vdd 0 1.2
Vin in 0 0
.tran 10p 1n
.end
