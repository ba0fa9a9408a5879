// case_tap: no ports and no logic
`timescale 1ns/1ps
module case_tap ();
endmodule
