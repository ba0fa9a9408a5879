// AMA2 with A and CI swapped, which Table 1 must reject
`timescale 1ns/1ps
module evt_ama2_1 (A, B, CI, CO, S);
  input A, B, CI;
  output CO, S;

  assign S = A & (!CI | B);
  assign CO = CI;
endmodule
