library (energy_slew_only) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  cell (worked_inv) {
    pin (A) {
      direction : input;
      capacitance : 3;
      internal_power () {
        rise_power (passive_2) {
          index_1 ("0.02, 0.5");
          values ("0.4, 0.5");
        }
        fall_power (passive_2) {
          index_1 ("0.02, 0.5");
          values ("-0.1, 0.1");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
