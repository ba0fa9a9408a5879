// evt_fill_1: filler, no logic
`timescale 1ps/1ps
module evt_fill_1 ();
endmodule
