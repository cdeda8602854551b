/* Three small cells with made-up values */
library (three_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  default_max_transition : 2.5;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.05, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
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
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.021, 0.142, 0.731", \
            "0.095, 0.231, 0.822" \
          );
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_footprint : "nand2";
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.025, 0.151, 0.744", \
            "0.101, 0.242, 0.838" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.001, 0.05, 0.3");
          values ( \
            "0.027, 0.155, 0.749", \
            "0.104, 0.247, 0.843" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_footprint : "buf";
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
