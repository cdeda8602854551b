library (erta_slow_1p08V_125C) {
  time_unit : "1ns";
  cell (sg13g2_ebufn_2) {
    pin (Z) {
      function : "A";
      three_state : "TE_B"
      timing () {
        related_pin : "TE_B";
        cell_rise (disable_3x4) {
          values ("0.021, 0.034", "0.019,
