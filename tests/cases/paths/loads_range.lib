/* Three cells with small tables for timing a chain in OpenSTA without ngspice, as loads.lib,
   with a capacitance range written on the receiver's input. */
library (erta_loads_range) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (erta_not) {
    area : 5.4432;
    pin (I) {
      direction : input;
      capacitance : 0.0030555;
      rise_capacitance : 0.0031234;
      fall_capacitance : 0.0029876;
      rise_capacitance_range (0.001, 0.010);
      fall_capacitance_range (0.001, 0.010);
    }
    pin (ZN) {
      direction : output;
      function : "!(I)";
      timing () {
        related_pin : "I";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.0200, 0.4100", "0.0610, 0.5300"); }
        cell_fall (delay_2x2) { values ("0.0180, 0.3500", "0.0570, 0.4700"); }
        rise_transition (delay_2x2) { values ("0.0150, 0.6200", "0.0900, 0.6600"); }
        fall_transition (delay_2x2) { values ("0.0120, 0.5100", "0.0800, 0.5600"); }
      }
    }
  }
  cell (erta_nand) {
    area : 7.2576;
    pin (I1) {
      direction : input;
      capacitance : 0.004075;
      rise_capacitance : 0.0041149;
      fall_capacitance : 0.0040351;
    }
    pin (I2) {
      direction : input;
      capacitance : 0.0042;
      rise_capacitance : 0.0042;
      fall_capacitance : 0.0042;
    }
    pin (ZN) {
      direction : output;
      function : "!(I1 & I2)";
      timing () {
        related_pin : "I1";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.0300, 0.6100", "0.0820, 0.7300"); }
        cell_fall (delay_2x2) { values ("0.0250, 0.4400", "0.0740, 0.5600"); }
        rise_transition (delay_2x2) { values ("0.0210, 0.9100", "0.1000, 0.9700"); }
        fall_transition (delay_2x2) { values ("0.0170, 0.6600", "0.0900, 0.7200"); }
      }
      timing () {
        related_pin : "I2";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.0310, 0.6200", "0.0830, 0.7400"); }
        cell_fall (delay_2x2) { values ("0.0260, 0.4500", "0.0750, 0.5700"); }
        rise_transition (delay_2x2) { values ("0.0220, 0.9200", "0.1010, 0.9800"); }
        fall_transition (delay_2x2) { values ("0.0180, 0.6700", "0.0910, 0.7300"); }
      }
    }
  }
  cell (erta_einv_high) {
    area : 16.3296;
    pin (D) {
      direction : input;
      capacitance : 0.0035;
      rise_capacitance : 0.0035551;
      fall_capacitance : 0.0034449;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0061;
      rise_capacitance : 0.0061;
      fall_capacitance : 0.0061;
    }
    pin (Q) {
      direction : output;
      function : "!(D)";
      three_state : "!(EN)";
      capacitance : 0.0050586;
      rise_capacitance : 0.0050686;
      fall_capacitance : 0.0050486;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.0400, 0.5100", "0.0930, 0.6400"); }
        cell_fall (delay_2x2) { values ("0.0350, 0.4300", "0.0860, 0.5500"); }
        rise_transition (delay_2x2) { values ("0.0300, 0.8100", "0.1100, 0.8800"); }
        fall_transition (delay_2x2) { values ("0.0260, 0.6400", "0.1000, 0.7000"); }
      }
    }
  }
}
