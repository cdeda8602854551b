library (erta_slow_1p08V_125C) {
  time_unit : "1ns";
  cell (sg13g2_inv_1) {
    pin (A) {
      rise_capacitance : 0.0035
      fall_capacitance : ;
