/* Functions of the pass-transistor stand-ins for the swing bench's tests */
library (pass_restorer) {
  cell (kept_restorer) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (pass_restorer) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
}
