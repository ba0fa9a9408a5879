// add8c: 8-bit sum with carry in, written as a user would
module add8c (A, B, CI, S, CO);
  input [7:0] A, B;
  input CI;
  output [7:0] S;
  output CO;

  assign {CO, S} = A + B + CI;
endmodule
