/* sg13g2_ebufn_2 with made-up A to Z tables whose corners all differ, and unequal rise and fall capacitance
   on Z. sta_lookup.txt is generated: OpenSTA's report on this library at a slew of 0.45 ns and loads of
   0.01 and 0.02 pF, written by erta.checks.opensta.run_sta, which tests/test_checks.py runs again and
   compares. */
library (erta_ebufn_lookup) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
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
  lu_table_template (rise_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 0.6");
    index_2 ("0.006, 0.015, 0.03");
  }
  lu_table_template (fall_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 0.6");
    index_2 ("0.006, 0.02, 0.04");
  }
  cell (sg13g2_ebufn_2) {
    area : 18;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.005;
      rise_capacitance : 0.0052;
      fall_capacitance : 0.0048;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (rise_3x3) {
          values ("0.081, 0.117, 0.166", "0.132, 0.171, 0.229", "0.187, 0.233, 0.298");
        }
        cell_fall (fall_3x3) {
          values ("0.074, 0.112, 0.158", "0.121, 0.163, 0.219", "0.176, 0.224, 0.287");
        }
        rise_transition (rise_3x3) {
          values ("0.031, 0.062, 0.118", "0.047, 0.079, 0.137", "0.066, 0.098, 0.159");
        }
        fall_transition (fall_3x3) {
          values ("0.027, 0.058, 0.109", "0.041, 0.073, 0.126", "0.059, 0.091, 0.147");
        }
      }
    }
  }
}
