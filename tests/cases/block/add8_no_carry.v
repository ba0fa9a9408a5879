// add8_no_carry: 8-bit sum without carry in, whose bit 0 adds a constant 0
module add8_no_carry (A, B, S);
  input [7:0] A, B;
  output [8:0] S;

  assign S = A + B;
endmodule
