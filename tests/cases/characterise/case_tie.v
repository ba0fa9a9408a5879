// case_tie: constant output, no arcs and no specify block
`timescale 1ps/1ps
module case_tie (Y);
  output Y;

  assign Y = 1'b1;
endmodule
