// evt_tap: well and substrate tie, no logic
`timescale 1ps/1ps
module evt_tap ();
endmodule
