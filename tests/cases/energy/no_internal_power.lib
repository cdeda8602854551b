library (energy_without_power) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  cell (worked_inv) {
    pin (A) {
      direction : input;
      capacitance : 3;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
