library (erta_slow_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_ebufn_2) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.0031;
      fall_capacitance : 0.0031;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      rise_capacitance : 0.0051;
      fall_capacitance : 0.0050;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.006, 0.012");
          values ("0.11, 0.14", "0.23, 0.26");
        }
      }
    }
  }
}
