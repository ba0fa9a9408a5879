/* no_semicolon: the capacitance of pin (A) lacks its semicolon */
library (no_semicolon) {
  time_unit : "1ns";
  cell (case_inv) {
    area : 8.064;
    pin (A) {
      direction : input;
      capacitance : 0.004
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
