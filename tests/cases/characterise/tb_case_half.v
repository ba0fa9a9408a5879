// tb_case_half: prints every change of CO and S of the generated half adder
`timescale 1ns/1ps
module tb_case_half;
  reg a, b;
  wire co, s;

  case_half dut (.A(a), .B(b), .CO(co), .S(s));

  always @(co) $display("%0.3f CO=%b", $realtime, co);
  always @(s) $display("%0.3f S=%b", $realtime, s);

  initial begin
    a = 0;
    b = 0;
    #10 a = 1;
    #10 b = 1;
    #10 a = 0;
    #10 $finish;
  end
endmodule
