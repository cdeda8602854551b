library (ours) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.6;
      fall_capacitance : 2.4;
    }
    pin (B) {
      direction : input;
      capacitance : 3.1;
      rise_capacitance : 3.3;
      fall_capacitance : 2.9fF;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
}
