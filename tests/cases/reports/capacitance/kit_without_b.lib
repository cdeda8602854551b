library (kit) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0018, 0.0025);
      fall_capacitance : 0.003;
      fall_capacitance_range (0.0025, 0.0035);
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
