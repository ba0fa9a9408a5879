// constant_carry: one adder whose carry in is a constant, with no tie cell
module constant_zero (A, B, S, CO);
  input A, B;
  output S, CO;

  evt_ema_1 bit0 (.A(A), .B(B), .CI(1'b0), .CO(CO), .S(S));
endmodule

module constant_one (A, B, S, CO);
  input A, B;
  output S, CO;

  evt_ema_1 bit0 (.A(A), .B(B), .CI(1'b1), .CO(CO), .S(S));
endmodule
