/* Two small cells with power groups and made-up values */
library (power_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05, 0.3");
  }
  lu_table_template (shared_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.3");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 120.5;
    leakage_power () {
      when : "A";
      value : 141.2;
    }
    leakage_power () {
      when : "!A";
      value : 99.8;
    }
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
        cell_rise (delay_2x3) {
          values ( \
            "0.021, 0.142, 0.731", \
            "0.095, 0.231, 0.822" \
          );
        }
        rise_transition (shared_2x2) {
          values ( \
            "0.018, 0.911", \
            "0.102, 0.955" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          values ( \
            "0.0011, 0.0012, 0.0014", \
            "0.0021, 0.0023, 0.0026" \
          );
        }
        fall_power (power_2x3) {
          values ( \
            "0.0009, 0.001, 0.0013", \
            "0.0019, 0.0022, 0.0025" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_leakage_power : 180.25;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ( \
            "0.041, 0.162, 0.751", \
            "0.115, 0.251, 0.842" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (shared_2x2) {
          values ( \
            "0.0031, 0.0034", \
            "0.0041, 0.0046" \
          );
        }
      }
    }
  }
}
