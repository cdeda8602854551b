library (energy_garbled) {
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  cell (worked_inv) {
    pin (Y) {
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          index_1 ("0.02, 0.5"
          values ("2.0, 2.3, 2.6", "3.0, 2.9, 2.55");
