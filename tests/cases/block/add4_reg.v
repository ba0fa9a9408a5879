// add4_reg: the sum of add4 held in a register, for which our library has no cell
module add4_reg (CLK, A, B, CI, S, CO);
  input CLK;
  input [3:0] A, B;
  input CI;
  output reg [3:0] S;
  output reg CO;

  always @(posedge CLK)
    {CO, S} <= A + B + CI;
endmodule
