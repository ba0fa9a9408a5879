/* Functions of the known tie cells for the level bench's tests */
library (known_tie) {
  cell (known_tiehi) {
    pin (HI) { direction : output; function : "1"; }
  }
  cell (known_tielo) {
    pin (LO) { direction : output; function : "0"; }
  }
  cell (weak_tiehi) {
    pin (HI) { direction : output; function : "1"; }
  }
  cell (slow_tiehi) {
    pin (HI) { direction : output; function : "1"; }
  }
  cell (named_tie) {
    pin (HI) { direction : output; function : "EN"; }
  }
  cell (two_ties) {
    pin (HI) { direction : output; function : "1"; }
    pin (LO) { direction : output; function : "0"; }
  }
  cell (silent_tie) {
    pin (HI) { direction : output; }
  }
  cell (known_buffer) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "A"; }
  }
}
