// evt_buf_1 case: buffer with 1 ns on its arc
`timescale 1ns/1ps
module evt_buf_1 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A +=> X) = (1.0, 1.0);
  endspecify
endmodule
