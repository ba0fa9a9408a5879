// evt_axa3_1 case: approximate XNOR adder 3 with 1 ns on every arc
`timescale 1ns/1ps
module evt_axa3_1 (A, B, CI, CO, S);
  input A, B, CI;
  output CO, S;

  assign S = CI & !(A ^ B);
  assign CO = (A & B) | (CI & (A ^ B));

  specify
    (A +=> CO) = (1.0, 1.0);
    (B +=> CO) = (1.0, 1.0);
    (CI +=> CO) = (1.0, 1.0);
    (A => S) = (1.0, 1.0);
    (B => S) = (1.0, 1.0);
    (CI +=> S) = (1.0, 1.0);
  endspecify
endmodule
