// evt_tiehi: constant 1
`timescale 1ps/1ps
module evt_tiehi (HI);
  output HI;

  assign HI = 1'b1;
endmodule
