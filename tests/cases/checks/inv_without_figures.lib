library (erta_slow_1p08V_125C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_inv_1) {
    leakage_power () {
      value : 470.8;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0036;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (scalar) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.039");
          values ("0.02, 0.2", "0.1, 0.3");
        }
      }
    }
  }
}
