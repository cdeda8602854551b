/* Hand-written fresh library of sg13g2_inv_1 for the scale tests. Every table corner differs. */
library (erta_slow_1p08V_125C) {
  comment : "Scale test case, fresh. Every table corner differs.";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (erta_sg13g2_inv_1_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0648");
  }
  power_lut_template (erta_sg13g2_inv_1_power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0648");
  }
  power_lut_template (erta_sg13g2_inv_1_passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.5");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 32.8;
    leakage_power () {
      value : 21.7;
      when : "!A";
    }
    leakage_power () {
      value : 43.9;
      when : "A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
      internal_power () {
        rise_power (erta_sg13g2_inv_1_passive_2) {
          index_1 ("0.0186, 0.5");
          values ("0.0004, 0.00071");
        }
        fall_power (erta_sg13g2_inv_1_passive_2) {
          index_1 ("0.0186, 0.5");
          values ("0.00035, 0.00066");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_inv_1_delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.021, 0.356", \
                  "0.094, 0.441");
        }
        rise_transition (erta_sg13g2_inv_1_delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.0099, 0.52", \
                  "0.118, 0.547");
        }
        cell_fall (erta_sg13g2_inv_1_delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.017, 0.241", \
                  "0.071, 0.312");
        }
        fall_transition (erta_sg13g2_inv_1_delay_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.0082, 0.338", \
                  "0.09, 0.361");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (erta_sg13g2_inv_1_power_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.0012, 0.0019", \
                  "0.0031, 0.0037");
        }
        fall_power (erta_sg13g2_inv_1_power_2x2) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648");
          values ("0.0008, 0.0011", \
                  "-0.0002, 0.0006");
        }
      }
    }
  }
}
