/* Hand-written fresh library of sg13g2_nand2_1 for the derate tests. Every table corner differs. */
library (erta_slow_1p08V_125C) {
  comment : "Derate test case, fresh.";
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
    cell_leakage_power : 68.725;
    leakage_power () {
      value : 35.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : 60.2;
      when : "!A&B";
    }
    leakage_power () {
      value : 58.8;
      when : "A&!B";
    }
    leakage_power () {
      value : 120.4;
      when : "A&B";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028;
      internal_power () {
        when : "!B";
        rise_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.0005, 0.00062, 0.0009");
        }
        fall_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00045, 0.00058, 0.00085");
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
          values ("0.00055, 0.00066, 0.00094");
        }
        fall_power (erta_sg13g2_nand2_1_passive_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.00048, 0.00061, 0.00088");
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
          values ("0.021, 0.142, 0.731", \
                  "0.095, 0.231, 0.822");
        }
        rise_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.01, 0.205, 1.01", \
                  "0.12, 0.26, 1.04");
        }
        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.018, 0.11, 0.53", \
                  "0.08, 0.19, 0.61");
        }
        fall_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0099, 0.16, 0.81", \
                  "0.09, 0.195, 0.83");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.025, 0.16, 0.78", \
                  "0.11, 0.25, 0.86");
        }
        rise_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.015, 0.21, 1.02", \
                  "0.13, 0.27, 1.05");
        }
        cell_fall (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.02, 0.12, 0.55", \
                  "0.085, 0.2, 0.63");
        }
        fall_transition (erta_sg13g2_nand2_1_delay_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.012, 0.165, 0.82", \
                  "0.095, 0.2, 0.84");
        }
      }
      internal_power () {
        related_pin : "A";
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
                  "-0.0001, 1e-05, 0.0019");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0021, 0.0026, 0.0032", \
                  "0.0041, 0.0043, 0.0047");
        }
        fall_power (erta_sg13g2_nand2_1_power_2x3) {
          index_1 ("0.0186, 0.5");
          index_2 ("0.001, 0.0648, 0.3");
          values ("0.0012, 0.0014, 0.0017", \
                  "0.0015, 0.0016, 0.002");
        }
      }
    }
  }
}
