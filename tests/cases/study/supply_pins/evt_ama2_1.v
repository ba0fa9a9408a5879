// Correct AMA2 logic with supply pins, which our models must not have
`timescale 1ns/1ps
module evt_ama2_1 (A, B, CI, CO, S, VDD, VSS);
  input A, B, CI;
  inout VDD, VSS;
  output CO, S;

  assign S = CI & (!A | B);
  assign CO = A;
endmodule
