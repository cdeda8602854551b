/* Parser constructs in one small library, with made-up values */

// A line comment before the library
library (constructs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  define (drive_class, cell, string);
  nom_voltage : 1.2;
  small_value : .5;
  negative_value : -0.5;
  exponent_value : 1e-3;
  upper_exponent : 1.2E+02;
  wire_load ("0_1k") {
    fanout_length (5, 38.56);
  }
  wire_load_selection (routing) {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 1k);
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell ("demo_and2") {
    area : 7.2576;
    drive_class : "weak";
    pin (A[0]) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : output;
      function : "A[0]&B";
      timing () {
        related_pin : "A[0]";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.02, 0.03, 0.09", \
            "0.04, 0.05, 0.11" \
          );
        }
        rise_transition (delay_1d) {
          index_1 ("0.01, 0.1, 1");
          values ("0.011, 0.022, 0.033");
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0");
        }
      }
    }
    statetable ("A B", "int_node") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    test_cell () {
    }
  }
}
