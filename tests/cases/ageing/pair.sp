* Two inverters in a row, for the transform tests
.subckt pair Y A VDD VSS
XP0 mid A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 mid A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Y mid VDD VDD sg13_lv_pmos w=1.12u
+ l=130.00n ng=1 m=1
XN1 Y mid VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
