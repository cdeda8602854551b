/* Two three-state cells and an inverter, with made-up tables on a 3 by 2 grid */
library (erta_two_three_state) {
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
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.3, 0.6");
    index_2 ("0.006, 0.03");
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
      rise_capacitance : 0.005;
      fall_capacitance : 0.005;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.1, 0.2", "0.2, 0.3", "0.3, 0.4");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.1", "0.06, 0.11", "0.07, 0.12");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.3, 1.2", "0.3, 1.2", "0.3, 1.2");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.3, 1.2", "0.3, 1.2", "0.3, 1.2");
        }
      }
    }
  }
  cell (sg13g2_einvn_2) {
    area : 16;
    pin (A) {
      direction : input;
      capacitance : 0.005;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Z) {
      direction : output;
      function : "!(A)";
      three_state : "TE_B";
      capacitance : 0.006;
      rise_capacitance : 0.004;
      fall_capacitance : 0.007;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.15", "0.1, 0.2", "0.15, 0.25");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.15", "0.1, 0.2", "0.15, 0.25");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.1, 0.2", "0.15, 0.25", "0.2, 0.3");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.1", "0.06, 0.11", "0.07, 0.12");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.3, 1.2", "0.3, 1.2", "0.3, 1.2");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.3, 1.2", "0.3, 1.2", "0.3, 1.2");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.15", "0.1, 0.2", "0.15, 0.25");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.15", "0.1, 0.2", "0.15, 0.25");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.05, 0.3, 0.6");
          index_2 ("0.006, 0.03");
          values ("0.05, 0.2", "0.1, 0.25", "0.15, 0.3");
        }
      }
    }
  }
}
