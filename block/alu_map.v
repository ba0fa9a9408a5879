// Yosys techmap: a sum or difference ($alu) onto a ripple of exact mirror adders.
// A difference is taken as A + ~B + 1, with an inverter on each bit of B and the carry in
// from a constant, so that every adder's CO drives the next adder's CI with nothing between.
// A bit whose operand bits are both constant takes no adder, and opt folds its logic.
// techmap tries the modules of a cell type in the order of their names, so this one comes
// before Yosys's own _90_alu, which takes every $alu that this one leaves.
(* techmap_celltype = "$alu" *)
module _80_evt_alu (A, B, CI, BI, X, Y, CO);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH = 1;
  parameter B_WIDTH = 1;
  parameter Y_WIDTH = 1;
  parameter _TECHMAP_CONSTMSK_A_ = 0;
  parameter _TECHMAP_CONSTMSK_B_ = 0;
  parameter _TECHMAP_CONSTMSK_BI_ = 0;
  parameter _TECHMAP_CONSTVAL_BI_ = 0;

  input [A_WIDTH-1:0] A;
  input [B_WIDTH-1:0] B;
  input CI, BI;
  output [Y_WIDTH-1:0] X, Y, CO;

  // An add-or-subtract whose BI is a signal would need a gate on B that we lack
  wire _TECHMAP_FAIL_ = !_TECHMAP_CONSTMSK_BI_;

  // operands at the result's width
  wire [Y_WIDTH-1:0] a_wide, b_wide, b_pin;
  \$pos #(.A_SIGNED(A_SIGNED), .A_WIDTH(A_WIDTH), .Y_WIDTH(Y_WIDTH)) a_extend (.A(A), .Y(a_wide));
  \$pos #(.A_SIGNED(B_SIGNED), .A_WIDTH(B_WIDTH), .Y_WIDTH(Y_WIDTH)) b_extend (.A(B), .Y(b_wide));
  assign b_pin = _TECHMAP_CONSTVAL_BI_ ? ~b_wide : b_wide;

  // Each bit's carry is a wire of its own, so that a constant carry left unread above the
  // last adder is removed by opt_clean and does not become a tie cell
  genvar i;
  generate
    for (i = 0; i < Y_WIDTH; i = i + 1) begin : bits
      localparam A_CONSTANT = i < A_WIDTH ? _TECHMAP_CONSTMSK_A_[i] : A_SIGNED ? _TECHMAP_CONSTMSK_A_[A_WIDTH - 1] : 1;
      localparam B_CONSTANT = i < B_WIDTH ? _TECHMAP_CONSTMSK_B_[i] : B_SIGNED ? _TECHMAP_CONSTMSK_B_[B_WIDTH - 1] : 1;
      wire carry_in, carry_out;

      if (i == 0) begin : first
        assign carry_in = CI;
      end else begin : next
        assign carry_in = bits[i - 1].carry_out;
      end

      if (A_CONSTANT && B_CONSTANT) begin : constant
        assign Y[i] = a_wide[i] ^ b_pin[i] ^ carry_in;
        assign carry_out = a_wide[i] & b_pin[i] | carry_in & (a_wide[i] ^ b_pin[i]);
      end else begin : adder
        evt_ema_1 adder (.A(a_wide[i]), .B(b_pin[i]), .CI(carry_in), .CO(carry_out), .S(Y[i]));
      end
      assign CO[i] = carry_out;
    end
  endgenerate

  assign X = a_wide ^ b_pin;
endmodule
