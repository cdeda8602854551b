library (energy_worked) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("1, 11, 31");
  }
  power_lut_template (power_3x2_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("1, 11, 31");
    index_2 ("0.02, 0.5");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.5");
  }
  cell (worked_nand2) {
    pin (A) {
      direction : input;
      capacitance : 3;
      internal_power () {
        when : "B";
        rise_power (passive_2) {
          index_1 ("0.02, 0.5");
          values ("0.4, 0.5");
        }
        fall_power (passive_2) {
          index_1 ("0.02, 0.5");
          values ("-0.1, 0.1");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 3;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 11, 31");
          values ("2.0, 2.3, 2.6", "3.0, 2.9, 2.55");
        }
        fall_power (power_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("1, 11, 31");
          values ("-1.0, -1.2, -1.2", "1.0, 1.0, 1.75");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_3x2_load_first) {
          index_1 ("1, 11, 31");
          index_2 ("0.02, 0.5");
          values ("2.0, 3.0", "2.3, 2.9", "2.6, 2.55");
        }
        fall_power (power_3x2_load_first) {
          index_1 ("1, 11, 31");
          index_2 ("0.02, 0.5");
          values ("-1.0, 1.0", "-1.2, 1.0", "-1.2, 1.75");
        }
      }
    }
  }
}
