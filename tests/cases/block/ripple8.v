// ripple8: 8-bit ripple-carry adder of exact mirror adders
module ripple8 (A, B, CI, S, CO);
  input [7:0] A, B;
  input CI;
  output [7:0] S;
  output CO;

  wire [7:1] carry;

  evt_ema_1 bit0 (.A(A[0]), .B(B[0]), .CI(CI), .CO(carry[1]), .S(S[0]));
  evt_ema_1 bit1 (.A(A[1]), .B(B[1]), .CI(carry[1]), .CO(carry[2]), .S(S[1]));
  evt_ema_1 bit2 (.A(A[2]), .B(B[2]), .CI(carry[2]), .CO(carry[3]), .S(S[2]));
  evt_ema_1 bit3 (.A(A[3]), .B(B[3]), .CI(carry[3]), .CO(carry[4]), .S(S[3]));
  evt_ema_1 bit4 (.A(A[4]), .B(B[4]), .CI(carry[4]), .CO(carry[5]), .S(S[4]));
  evt_ema_1 bit5 (.A(A[5]), .B(B[5]), .CI(carry[5]), .CO(carry[6]), .S(S[5]));
  evt_ema_1 bit6 (.A(A[6]), .B(B[6]), .CI(carry[6]), .CO(carry[7]), .S(S[6]));
  evt_ema_1 bit7 (.A(A[7]), .B(B[7]), .CI(carry[7]), .CO(CO), .S(S[7]));
endmodule
