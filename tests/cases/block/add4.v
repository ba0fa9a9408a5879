// add4: 4-bit adder with carry in and out, written as a sum for Yosys to map
module add4 (A, B, CI, S, CO);
  input [3:0] A, B;
  input CI;
  output [3:0] S;
  output CO;

  assign {CO, S} = A + B + CI;
endmodule
