/* datasheet: small slow library for characterise/datasheet.py in 100 ps, fF
   and nW, with the same middle entry as datasheet_tt.lib (0.2 ns, 10 fF). */
library (case_ss_3p00V_125C) {
  delay_model : table_lookup;
  time_unit : "100ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 2, 20");
    index_2 ("1, 10, 100");
  }

  cell (case_inv) {
    area : 8.064;
    cell_leakage_power : 0.04;
    pin (A) {
      direction : input;
      capacitance : 1.9;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 2.5, 9", "5, 6, 18");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 2, 9", "5, 6, 18");
        }
      }
    }
  }
  cell (case_fill) {
    area : 2.016;
  }
  cell (case_and2) {
    area : 12.096;
    cell_leakage_power : 0.125;
    pin (A) {
      direction : input;
      capacitance : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 4.1;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 3.1, 9", "5, 6, 18");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 2.9, 9", "5, 6, 18");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 3.3, 9", "5, 6, 18");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 3, 9", "5, 6, 18");
        }
      }
    }
  }
}
