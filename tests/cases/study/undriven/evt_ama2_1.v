// AMA2 whose S is never driven, so it floats at z
`timescale 1ns/1ps
module evt_ama2_1 (A, B, CI, CO, S);
  input A, B, CI;
  output CO, S;

  assign CO = A;
endmodule
