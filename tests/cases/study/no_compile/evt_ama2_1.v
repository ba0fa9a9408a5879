// AMA2 with a missing semicolon
`timescale 1ns/1ps
module evt_ama2_1 (A, B, CI, CO, S);
  input A, B, CI;
  output CO, S;

  assign S = CI & (!A | B)
  assign CO = A;
endmodule
