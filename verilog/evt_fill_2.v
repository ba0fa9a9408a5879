// evt_fill_2: filler, no logic
`timescale 1ps/1ps
module evt_fill_2 ();
endmodule
