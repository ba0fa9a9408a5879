// add4_and: the adder of add4 beside an AND of A, logic that our Liberty cannot map
module add4_and (A, B, CI, S, CO, ALL);
  input [3:0] A, B;
  input CI;
  output [3:0] S;
  output CO, ALL;

  assign {CO, S} = A + B + CI;
  assign ALL = &A;
endmodule
