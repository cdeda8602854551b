/* Wire load names that start with a digit, as in the kit's libraries */
library (wire_load_names) {
  wire_load ("0_1k") {
    capacitance : 0.0001;
    resistance : 0.0035;
    slope : 7.387;
    fanout_length (1, 6.43);
  }
  wire_load ("1k") {
    capacitance : 0.0002;
    resistance : 0.0053;
    slope : 10.9;
    fanout_length (1, 9.93);
  }
  wire_load_selection ("routing") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 6350, 1k);
  }
}
