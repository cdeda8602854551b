* erta inverter testbench
.lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {corner}
{cell}
Xdut out in vdd 0 sg13g2_inv_1
Vdd vdd 0 1.2
Vin in 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
Cload out 0 5f
.tran {step} 5n
.end
