// add4_not_b: A plus the complement of B plus CI, whose full adders come with inverters
module add4_not_b (A, B, CI, S, CO);
  input [3:0] A, B;
  input CI;
  output [3:0] S;
  output CO;

  assign {CO, S} = A + ~B + CI;
endmodule
