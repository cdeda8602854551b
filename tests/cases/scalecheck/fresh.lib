/* Hand-written fresh library of sg13g2_inv_1 for the scale check tests. Every table corner differs. */
library (erta_slow_1p08V_125C) {
  comment : "Scale check test case, fresh.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (erta_sg13g2_inv_1_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5, 2.5");
    index_2 ("0.001, 0.0648, 0.3");
  }
  lu_table_template (erta_sg13g2_inv_1_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.0005, 0.002, 0.0648");
  }
  power_lut_template (erta_sg13g2_inv_1_power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0648, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 150.5;
    leakage_power () {
      value : 130.2;
      when : "!A";
    }
    leakage_power () {
      value : 170.8;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_inv_1_delay_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.021, 0.142, 0.731", \
                  "0.095, 0.231, 0.822", \
                  "0.31, 0.47, 1.09");
        }
        rise_transition (erta_sg13g2_inv_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0005, 0.002, 0.0648");
          values ("0.006, 0.011, 0.205", \
                  "0.013, 0.017, 0.26");
        }
        cell_fall (erta_sg13g2_inv_1_delay_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.018, 0.11, 0.53", \
                  "0.08, 0.19, 0.61", \
                  "0.26, 0.38, 0.84");
        }
        fall_transition (erta_sg13g2_inv_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0005, 0.002, 0.0648");
          values ("0.004, 0.0075, 0.15", \
                  "0.009, 0.012, 0.17");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (erta_sg13g2_inv_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0021, 0.003, 0.0055", \
                  "0.0032, 0.0041, 0.0068");
        }
        fall_power (erta_sg13g2_inv_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0018, 0.0027, 0.005", \
                  "0.0029, 0.0038, 0.0062");
        }
      }
    }
  }
}
