/* Hand-written case, not characterised: each timing group on its own grid, side states that share a group
   under an OR'ed when, templates named by shape whose own index differs from their tables', and tables
   that take their axes from the template. */
library (erta_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (erta_sg13g2_o21ai_1_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("1, 10, 100");
  }
  lu_table_template (erta_sg13g2_o21ai_1_delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("1, 5, 10, 100");
  }
  power_lut_template (erta_sg13g2_o21ai_1_power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("1, 10, 100");
  }
  power_lut_template (erta_sg13g2_o21ai_1_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("1, 10, 100");
  }
  power_lut_template (erta_sg13g2_o21ai_1_passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  lu_table_template (erta_sg13g2_ebufn_2_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.5");
    index_2 ("1, 10, 100");
  }
  lu_table_template (erta_sg13g2_ebufn_2_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("1, 10, 100");
  }
  cell (sg13g2_o21ai_1) {
    area : 7.2576;
    pin (A1) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.4;
      fall_capacitance : 2.6;
      internal_power () {
        when : "(!A2&!B1) | (A2&!B1)";
        rise_power (erta_sg13g2_o21ai_1_passive_2) {
          index_1 ("0.02, 0.5");
          values ("0.12, 0.15");
        }
        fall_power (erta_sg13g2_o21ai_1_passive_2) {
          index_1 ("0.02, 0.5");
          values ("-0.05, -0.03");
        }
      }
      internal_power () {
        when : "A2&B1";
        rise_power (erta_sg13g2_o21ai_1_passive_2) {
          values ("0.21, 0.26");
        }
        fall_power (erta_sg13g2_o21ai_1_passive_2) {
          values ("-0.08, -0.02");
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 2.4;
      fall_capacitance : 2.6;
    }
    pin (B1) {
      direction : input;
      capacitance : 2.2;
      rise_capacitance : 2.1;
      fall_capacitance : 2.3;
    }
    pin (Y) {
      direction : output;
      function : "!((A1|A2)&B1)";
      internal_power () {
        related_pin : "A1";
        rise_power (erta_sg13g2_o21ai_1_power_2x3) {
          values ("1.0, 1.1, 1.7", "1.4, 1.6, 2.6");
        }
        fall_power (erta_sg13g2_o21ai_1_power_2x3) {
          values ("0.4, 0.5, 0.8", "0.6, 0.7, 1.2");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "(!A1&A2) | (A1&!A2)";
        rise_power (erta_sg13g2_o21ai_1_power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 5, 100");
          values ("1.1, 1.2, 2.3", "1.6, 1.8, 3.4");
        }
        fall_power (erta_sg13g2_o21ai_1_power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 5, 100");
          values ("0.6, 0.7, 1.3", "0.8, 1.0, 1.7");
        }
      }
      internal_power () {
        related_pin : "B1";
        when : "A1&A2";
        rise_power (erta_sg13g2_o21ai_1_power_2x3) {
          index_1 ("0.01, 0.03");
          index_2 ("1, 4, 20");
          values ("0.9, 1.0, 1.4", "1.1, 1.3, 1.9");
        }
        fall_power (erta_sg13g2_o21ai_1_power_2x3) {
          index_1 ("0.01, 0.03");
          index_2 ("1, 4, 20");
          values ("0.4, 0.5, 0.9", "0.6, 0.8, 1.2");
        }
      }
      internal_power () {
        related_pin : "B1";
        rise_power (erta_sg13g2_o21ai_1_power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 10, 100");
          values ("1.0, 1.2, 2.0", "1.5, 1.9, 3.1");
        }
        fall_power (erta_sg13g2_o21ai_1_power_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("0.5, 0.6, 1.1", "0.7, 0.8, 1.4", "0.9, 1.1, 1.8");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_o21ai_1_delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 10, 100");
          values ("0.020, 0.060, 0.420", "0.080, 0.130, 0.510");
        }
        cell_fall (erta_sg13g2_o21ai_1_delay_2x3) {
          values ("0.018, 0.045, 0.300", "0.070, 0.110, 0.390");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_o21ai_1_delay_2x3) {
          values ("0.021, 0.061, 0.421", "0.081, 0.131, 0.511");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1&A2) | (A1&!A2)";
        sdf_cond : "(A1 == 1'b0 && A2 == 1'b1) || (A1 == 1'b1 && A2 == 1'b0)";
        cell_rise (erta_sg13g2_o21ai_1_delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 5, 100");
          values ("0.019, 0.040, 0.410", "0.075, 0.100, 0.500");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b1";
        cell_rise (erta_sg13g2_o21ai_1_delay_3x4) {
          index_1 ("0.02, 0.3, 0.5");
          index_2 ("1, 40, 60, 100");
          values ("0.015, 0.170, 0.250, 0.400", "0.060, 0.210, 0.290, 0.440", "0.070, 0.220, 0.300, 0.450");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_o21ai_1_delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 10, 100");
          values ("0.019, 0.058, 0.410", "0.075, 0.125, 0.500");
        }
      }
    }
  }
  cell (sg13g2_ebufn_2) {
    area : 16.3296;
    pin (A) {
      direction : input;
      capacitance : 2.3;
      rise_capacitance : 2.2;
      fall_capacitance : 2.4;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 4.6;
      rise_capacitance : 4.5;
      fall_capacitance : 4.7;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 3.3;
      rise_capacitance : 3.2;
      fall_capacitance : 3.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_ebufn_2_delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("0.060, 0.080, 0.300", "0.070, 0.090, 0.310", "0.110, 0.140, 0.360");
        }
        cell_fall (erta_sg13g2_ebufn_2_delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 20, 100");
          values ("0.050, 0.090, 0.250", "0.100, 0.150, 0.320");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (erta_sg13g2_ebufn_2_delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("0.040, 0.045, 0.060", "0.044, 0.049, 0.064", "0.060, 0.066, 0.082");
        }
        cell_fall (erta_sg13g2_ebufn_2_delay_3x3) {
          index_1 ("0.01, 0.05, 0.3");
          index_2 ("0.2, 0.6, 3");
          values ("0.030, 0.032, 0.040", "0.034, 0.036, 0.046", "0.050, 0.055, 0.070");
        }
        rise_transition (erta_sg13g2_ebufn_2_delay_3x3) {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("1, 10, 100");
          values ("0.020, 0.021, 0.022", "0.028, 0.029, 0.031", "0.090, 0.092, 0.095");
        }
        fall_transition (erta_sg13g2_ebufn_2_delay_3x3) {
          index_1 ("0.01, 0.05, 0.3");
          index_2 ("0.5, 2, 4");
          values ("0.024, 0.025, 0.027", "0.033, 0.035, 0.038", "0.180, 0.184, 0.190");
        }
      }
    }
  }
}
