// bench: all 512 vectors of ripple4 in Gray-code order, one a period, outputs read just before the next change,
// and a VCD of the cell pins from the first read on
`timescale 1ns/1ps
module bench;
  parameter real PERIOD = 10.0;
  parameter real STEP = 0.001;

  reg [3:0] a, b;
  reg ci;
  wire [3:0] s;
  wire co;
  wire [4:0] d, e;
  integer v;

  ripple4 dut (.A(a), .B(b), .CI(ci), .S(s), .CO(co), .D(d), .E(e));

  initial begin
    for (v = 0; v < 512; v = v + 1) begin
      {a, b, ci} = v ^ (v >> 1);
      #(PERIOD - STEP);
      $display("vector %0d CO %b S %b D %b E %b", {a, b, ci}, co, s, d, e);

      // The dump starts once vector 0 has settled, so that no x counts as a toggle.
      // Only the cell pins go in, every cell instance of block/ripple4.v by name, because
      // OpenSTA 3.1 misreads a bus value whose leading zeros the VCD leaves out.
      if (v == 0) begin
        $dumpfile("ripple4.vcd");
        $dumpvars(1, dut.bit0, dut.bit1, dut.bit2, dut.bit3, dut.tie_one, dut.tie_zero,
                  dut.b_inv0, dut.b_inv1, dut.b_inv2, dut.b_inv3, dut.sub0, dut.sub1, dut.sub2, dut.sub3,
                  dut.sign, dut.s_buf0, dut.s_buf1, dut.s_buf2, dut.s_buf3, dut.co_buf,
                  dut.d_buf0, dut.d_buf1, dut.d_buf2, dut.d_buf3, dut.d_buf4,
                  dut.xnor0, dut.xnor1, dut.xnor2, dut.xnor3);
      end
      #(STEP);
    end
    $display("bench done");
    $finish(0);
  end
endmodule
