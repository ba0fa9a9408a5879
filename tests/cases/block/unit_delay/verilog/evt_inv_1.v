// evt_inv_1 case: inverter with 1 ns on its arc
`timescale 1ns/1ps
module evt_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = !A;

  specify
    (A -=> Y) = (1.0, 1.0);
  endspecify
endmodule
