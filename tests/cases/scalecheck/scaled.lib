/* Hand-written scaled library of sg13g2_inv_1 for the scale check tests. Every table corner differs. */
library (erta_slow_1p08V_125C_10y) {
  comment : "Scale check test case, scaled to 10y.";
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
    cell_leakage_power : 120.4;
    leakage_power () {
      value : 104.1;
      when : "!A";
    }
    leakage_power () {
      value : 136.7;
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
          values ("0.0231, 0.15336, 0.77486", \
                  "0.10355, 0.248325, 0.869676", \
                  "0.33635, 0.5029, 1.14995");
        }
        rise_transition (erta_sg13g2_inv_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0005, 0.002, 0.0648");
          values ("0.00642, 0.01166, 0.21525", \
                  "0.013845, 0.017935, 0.27248");
        }
        cell_fall (erta_sg13g2_inv_1_delay_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0189, 0.1144, 0.5459", \
                  "0.0836, 0.19684, 0.62708", \
                  "0.2704, 0.39254, 0.861");
        }
        fall_transition (erta_sg13g2_inv_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.0005, 0.002, 0.0648");
          values ("0.0043, 0.0081, 0.162", \
                  "0.0097, 0.013, 0.1836");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (erta_sg13g2_inv_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.00214, 0.00305, 0.00558", \
                  "0.00326, 0.00417, 0.0069");
        }
        fall_power (erta_sg13g2_inv_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.00184, 0.00275, 0.00508", \
                  "0.00296, 0.00387, 0.0063");
        }
      }
    }
  }
}
