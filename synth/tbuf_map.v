// Yosys $_TBUF_ onto the SG13G2 tri-state buffer

// TE_B is active low, so the enable is inverted here and ABC maps the inverter.
module \$_TBUF_ (input A, input E, output Y);
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(~E), .Z(Y));
endmodule
