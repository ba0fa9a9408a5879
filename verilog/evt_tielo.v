// evt_tielo: constant 0
`timescale 1ps/1ps
module evt_tielo (LO);
  output LO;

  assign LO = 1'b0;
endmodule
