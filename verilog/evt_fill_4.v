// evt_fill_4: filler, no logic
`timescale 1ps/1ps
module evt_fill_4 ();
endmodule
