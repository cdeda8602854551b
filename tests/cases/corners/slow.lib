/* Made-up cell for the corners check: each when group of erta_test_xnor2 has tables of values of its own */
library (erta_test_slow) {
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
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (erta_test_slow) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : erta_test_slow;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }
  cell (erta_test_xnor2) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.220, 0.220", "0.220, 0.220");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.240, 0.240", "0.240, 0.240");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.220, 0.220", "0.220, 0.220");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.240, 0.240", "0.240, 0.240");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.200, 0.200", "0.200, 0.200");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.180, 0.180", "0.180, 0.180");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.220, 0.220", "0.220, 0.220");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.240, 0.240", "0.240, 0.240");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.220, 0.220", "0.220, 0.220");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.240, 0.240", "0.240, 0.240");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.200, 0.200", "0.200, 0.200");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.180, 0.180", "0.180, 0.180");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.100, 0.100", "0.100, 0.100");
        }
      }
    }
  }
}
