// constant_carries: two adders whose carries in are 1'b0 and 1'b1, with no tie cell
module constant_carries (A, B, S, CO);
  input [1:0] A, B;
  output [1:0] S, CO;

  evt_ema_1 bit0 (.A(A[0]), .B(B[0]), .CI(1'b0), .CO(CO[0]), .S(S[0]));
  evt_ema_1 bit1 (.A(A[1]), .B(B[1]), .CI(1'b1), .CO(CO[1]), .S(S[1]));
endmodule
