/* Functions of the known adders for the swing bench's tests */
library (known_adder) {
  cell (known_adder) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (CI) { direction : input; }
    pin (CO) { direction : output; function : "A"; }
    pin (S) { direction : output; function : "CI&(!A+B)"; }
  }
  cell (late_adder) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (CI) { direction : input; }
    pin (CO) { direction : output; function : "A"; }
    pin (S) { direction : output; function : "CI&(!A+B)"; }
  }
}
