// sub8: 8-bit difference with its sign in D[8], written as a subtraction for Yosys to map
module sub8 (A, B, D);
  input [7:0] A, B;
  output [8:0] D;

  assign D = A - B;
endmodule
