/* syntax: every construct the Liberty reader accepts.
   This comment spans two lines, so the library opens on line 3. */
library (syntax_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3; /* trailing comment */
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4");
    index_2 ("0.005, 0.02, 0.08");
  }
  cell (case_cell) {
    area : 8.064;
    pin (A, B) {
      direction : input;
    }
    bus (D) {
      bus_type : "bus_4";
      pin (D[3:0]) {
        direction : input;
      }
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A B";
        when : "!B&!CI";
        cell_rise (delay_2x3) {
          index_1 ("0.1, \
0.4");
          index_2 ("0.005, 0.02, 0.08");
          values ( \
            "1.0, 1.1, 1.2", \
            "2.0, 2.1, 2.2e0" \
          );
        }
        cell_fall (delay_2x3) {
          values ("3.0, 3.1, 3.2", "4.0, 4.1, -4.2E-1");
        }
        fall_power (power_1d) {
          index_1 ("0.1, 0.2, 0.4");
          values ("0.5, 0.6, 0.7");
        }
        rise_power (scalar) {
          values ("0.25");
        }
      }
    }
  }
}
