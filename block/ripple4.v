// ripple4: 4-bit ripple-carry adder, exact bits 0 and 3, AMA2 in bits 1 and 2
module ripple4 (A, B, CI, S, CO);
  input [3:0] A, B;
  input CI;
  output [3:0] S;
  output CO;

  wire c1, c2, c3, c4, c4n;

  evt_ema_1  bit0 (.A(A[0]), .B(B[0]), .CI(CI), .CO(c1), .S(S[0]));
  evt_ama2_1 bit1 (.A(A[1]), .B(B[1]), .CI(c1), .CO(c2), .S(S[1]));
  evt_ama2_1 bit2 (.A(A[2]), .B(B[2]), .CI(c2), .CO(c3), .S(S[2]));
  evt_ema_1  bit3 (.A(A[3]), .B(B[3]), .CI(c3), .CO(c4), .S(S[3]));

  // carry out through two inverters until the buffer exists
  evt_inv_1  co_inv0 (.A(c4), .Y(c4n));
  evt_inv_1  co_inv1 (.A(c4n), .Y(CO));
endmodule
