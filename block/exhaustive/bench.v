// bench: all 512 vectors of ripple4, one a period, outputs read just before the next change
`timescale 1ns/1ps
module bench;
  parameter real PERIOD = 10.0;
  parameter real STEP = 0.001;

  reg [3:0] a, b;
  reg ci;
  wire [3:0] s;
  wire co;
  integer v;

  ripple4 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co));

  initial begin
    for (v = 0; v < 512; v = v + 1) begin
      {a, b, ci} = v;
      #(PERIOD - STEP);
      $display("vector %0d CO %b S %b", v, co, s);
      #(STEP);
    end
    $display("bench done");
    $finish(0);
  end
endmodule
