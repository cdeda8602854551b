/* Pin data of sg13g2_einvn_2 (function and three_state) under other pin names, with an
   active-high copy, and plain cells to build chains from. No timing tables. */
library (erta_three_state_pins) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_voltage : 1.08;
  cell (erta_einv_low) {
    area : 16.3296;
    pin (Q) {
      direction : "output";
      function : "!(D)";
      three_state : "OE_N";
    }
    pin (D) {
      direction : "input";
    }
    pin (OE_N) {
      direction : "input";
    }
  }
  cell (erta_einv_high) {
    area : 16.3296;
    pin (Q) {
      direction : "output";
      function : "!(D)";
      three_state : "!(EN)";
    }
    pin (EN) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
  }
  cell (erta_not_wide) {
    area : 9.0720;
    pin (ZN) {
      direction : "output";
      function : "!(I)";
    }
    pin (I) {
      direction : "input";
    }
  }
  cell (erta_not) {
    area : 5.4432;
    pin (ZN) {
      direction : "output";
      function : "!(I)";
    }
    pin (I) {
      direction : "input";
    }
  }
  cell (erta_buf) {
    area : 5.4432;
    pin (ZN) {
      direction : "output";
      function : "I";
    }
    pin (I) {
      direction : "input";
    }
  }
  cell (erta_nand) {
    area : 7.2576;
    pin (ZN) {
      direction : "output";
      function : "!(I1&I2)";
    }
    pin (I1) {
      direction : "input";
    }
    pin (I2) {
      direction : "input";
    }
  }
}
