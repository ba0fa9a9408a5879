// case_tap: no ports and no logic
`timescale 1ps/1ps
module case_tap ();
endmodule
