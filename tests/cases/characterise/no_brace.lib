/* no_brace: pin (A) lacks its closing brace */
library (no_brace) {
  time_unit : "1ns";
  cell (case_inv) {
    area : 8.064;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
