/* datasheet: small typical library for characterise/datasheet.py in ns, pF
   and pW. The middle entries are unequal on purpose and differ from every
   other entry of their table. */
library (evt_hv_tt_3p30V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2");
    index_2 ("0.001, 0.01, 0.1");
  }

  cell (case_inv) {
    area : 8.064;
    cell_leakage_power : 0.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.15, 0.9", "0.5, 0.6, 1.8");
        }
        cell_fall (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.12, 0.7", "0.5, 0.6, 1.5");
        }
      }
    }
  }
  cell (case_fill) {
    area : 2.016;
  }
  cell (case_and2) {
    area : 12.096;
    cell_leakage_power : 1.25;
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0042;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.21, 0.9", "0.5, 0.6, 1.8");
        }
        cell_fall (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.18, 0.9", "0.5, 0.6, 1.8");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.2, 0.9", "0.5, 0.6, 1.8");
        }
        cell_fall (delay_3x3) {
          values ("0.01, 0.02, 0.03", "0.04, 0.23, 0.9", "0.5, 0.6, 1.8");
        }
      }
    }
  }
}
