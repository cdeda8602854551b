library (erta_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_voltage : 1.08;
  lu_table_template (disable_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("0.005, 0.02, 0.08, 0.3");
  }
  cell (sg13g2_ebufn_2) {
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (disable_3x4) {
          values ( \
            "0.021, 0.034, 0.088, 0.290", \
            "0.019, 0.037, 0.095, 0.305", \
            "0.017, 0.041, 0.103, 0.331" \
          );
        }
        rise_transition (disable_3x4) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.005, 0.02, 0.08, 0.5");
          values ( \
            "0.052, 0.058, 0.061, 0.067", \
            "0.071, 0.079, 0.083, 0.089", \
            "0.151, 0.163, 0.170, 0.178" \
          );
        }
        cell_fall (disable_3x4) {
          values ( \
            "0.015, 0.029, 0.081, 0.282", \
            "0.013, 0.031, 0.087, 0.297", \
            "0.012, 0.033, 0.094, 0.318" \
          );
        }
        fall_transition (disable_3x4) {
          values ( \
            "0.036, 0.038, 0.041, 0.044", \
            "0.035, 0.037, 0.040, 0.043", \
            "0.030, 0.032, 0.034, 0.039" \
          );
        }
      }
    }
  }
}
