/* Hand-written aged library of sg13g2_nand2_1 for the derate tests. Every table corner differs. */
library (erta_slow_1p08V_125C) {
  comment : "Derate test case, aged 10y.";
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
  lu_table_template (erta_sg13g2_nand2_1_delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0648, 0.3");
  }
  power_lut_template (erta_sg13g2_nand2_1_power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.5");
    index_2 ("0.001, 0.0648, 0.3");
  }
  power_lut_template (erta_sg13g2_nand2_1_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.5, 2.5");
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 51.75;
    leakage_power () {
      value : 28.1;
      when : "!A&!B";
    }
    leakage_power () {
      value : 45.7;
      when : "!A&B";
    }
    leakage_power () {
      value : 44.9;
      when : "A&!B";
    }
    leakage_power () {
      value : 88.3;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028;
      internal_power () {
        when : "!B";
        rise_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00048, 0.0006, 0.00087");
        }
        fall_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00044, 0.00056, 0.00082");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0029;
      internal_power () {
        when : "!A";
        rise_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00053, 0.00064, 0.00091");
        }
        fall_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00046, 0.00059, 0.00085");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0231, 0.1505, 0.7602", \
                  "0.1017, 0.2402, 0.8302");
        }
        rise_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0105, 0.2132, 1.0403", \
                  "0.1248, 0.2678, 1.066");
        }
        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0189, 0.1144, 0.5459", \
                  "0.0832, 0.1957, 0.6222");
        }
        fall_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.011, 0.1664, 0.8343", \
                  "0.0936, 0.2009, 0.8549");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.027, 0.168, 0.8034", \
                  "0.1166, 0.26, 0.8643");
        }
        rise_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0159, 0.2184, 1.0506", \
                  "0.1365, 0.2808, 1.0815");
        }
        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0212, 0.1248, 0.5665", \
                  "0.0884, 0.206, 0.6426");
        }
        fall_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0126, 0.1716, 0.8446", \
                  "0.0988, 0.206, 0.8652");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0019, 0.0024, 0.003", \
                  "0.0039, 0.0041, 0.0045");
        }
        fall_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.001, 0.0012, 0.0015", \
                  "5e-05, 1e-05, 0.0018");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.002, 0.0025, 0.0031", \
                  "0.004, 0.0042, 0.0046");
        }
        fall_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0011, 0.0013, 0.0016", \
                  "0.0014, 0.0015, 0.0019");
        }
      }
    }
  }
}
