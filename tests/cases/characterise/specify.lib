/* specify: small typical-corner library for characterise/specify.py.
   Middle entries and the values picked over when groups are unequal on
   purpose, and the other entries of a table differ from its middle. */
library (specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4, 0.8, 1.6");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
  }
  lu_table_template (delay_4x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4, 0.8");
    index_2 ("0.005, 0.01, 0.02, 0.04, 0.08, 0.16");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.4, 1.6");
    index_2 ("0.005, 0.02, 0.08");
  }

  cell (case_inv) {
    area : 8.064;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "1.00, 1.01, 1.02, 1.03, 1.04", \
            "1.10, 1.11, 1.12, 1.13, 1.14", \
            "1.20, 1.21, 1.2204, 1.23, 1.24", \
            "1.30, 1.31, 1.32, 1.33, 1.34", \
            "1.40, 1.41, 1.42, 1.43, 1.44" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "5.00, 5.01, 5.02, 5.03, 5.04", \
            "5.10, 5.11, 5.12, 5.13, 5.14", \
            "5.20, 5.21, 5.22, 5.23, 5.24", \
            "5.30, 5.31, 5.32, 5.33, 5.34", \
            "5.40, 5.41, 5.42, 5.43, 5.44" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "0.60, 0.61, 0.62, 0.63, 0.64", \
            "0.70, 0.71, 0.72, 0.73, 0.74", \
            "0.80, 0.81, 0.8716, 0.83, 0.84", \
            "0.90, 0.91, 0.92, 0.93, 0.94", \
            "1.00, 1.01, 1.02, 1.03, 1.04" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.1, 0.2, 0.4, 0.8, 1.6");
          index_2 ("0.005, 0.01, 0.02, 0.04, 0.08");
          values ( \
            "6.00, 6.01, 6.02, 6.03, 6.04", \
            "6.10, 6.11, 6.12, 6.13, 6.14", \
            "6.20, 6.21, 6.22, 6.23, 6.24", \
            "6.30, 6.31, 6.32, 6.33, 6.34", \
            "6.40, 6.41, 6.42, 6.43, 6.44" \
          );
        }
      }
    }
  }

  /* Even axes: the entry at index (n-1)//2 is row 1, column 2 */
  cell (case_even) {
    area : 8.064;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_4x6) {
          values ( \
            "3.00, 3.01, 3.02, 3.03, 3.04, 3.05", \
            "3.10, 3.11, 3.12, 3.13, 3.14, 3.15", \
            "3.20, 3.21, 3.22, 3.23, 3.24, 3.25", \
            "3.30, 3.31, 3.32, 3.33, 3.34, 3.35" \
          );
        }
        cell_fall (delay_4x6) {
          values ( \
            "4.00, 4.01, 4.02, 4.03, 4.04, 4.05", \
            "4.10, 4.11, 4.12, 4.13, 4.14, 4.15", \
            "4.20, 4.21, 4.22, 4.23, 4.24, 4.25", \
            "4.30, 4.31, 4.32, 4.33, 4.34, 4.35" \
          );
        }
      }
    }
  }

  /* Only when groups: A's rise comes from its first group and its fall from
     the second, B's the other way round. The corners are larger than every
     middle entry, so only the middle entries decide. */
  cell (case_xor2) {
    area : 16.128;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.500, 0.4", "0.3, 0.4, 9.0");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.200, 0.4", "0.3, 0.4, 9.0");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.300, 0.4", "0.3, 0.4, 9.0");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.400, 0.4", "0.3, 0.4, 9.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.310, 0.4", "0.3, 0.4, 9.0");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.410, 0.4", "0.3, 0.4, 9.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.610, 0.4", "0.3, 0.4, 9.0");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.110, 0.4", "0.3, 0.4, 9.0");
        }
      }
    }
  }

  /* Pins and arcs out of port order. S's arc from A has a group without
     when, which is taken although its when groups are slower. */
  cell (case_half) {
    area : 24.192;
    pin (S) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.720, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.620, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.900, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.800, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.700, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.600, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.850, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.820, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.008;
    }
    pin (CO) {
      direction : output;
      function : "(A&B)";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.270, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.170, 0.4", "0.3, 0.4, 0.5");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.250, 0.4", "0.3, 0.4, 0.5");
        }
        cell_fall (delay_3x3) {
          values ("0.1, 0.2, 0.3", "0.2, 0.150, 0.4", "0.3, 0.4, 0.5");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.008;
    }
  }

  /* An output without arcs, so the model needs no specify block */
  cell (case_tie) {
    area : 4.032;
    pin (Y) {
      direction : output;
      function : "1";
    }
  }

  cell (case_tap) {
    area : 8.064;
    leakage_power () {
      value : 0;
    }
  }
}
