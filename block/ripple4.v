// ripple4: two 4-bit sums and a 5-bit difference on the same operands, from the approximate adders.
// Chain 1 gives {CO, S} = A + B + CI with EMA in bits 0 and 3 and AMA2 in bits 1 and 2.
// Chain 2 gives D = A - B in two's complement as A + ~B + 1, with SMA in bits 0 and 2,
// AMA1 in bits 1 and 3, and a fifth AMA1 for the sign. Their outputs leave through buffers.
// Chain 3 gives E = A + B + CI with EXA in bits 0 and 3 and AXA3 in bits 1 and 2, and its
// outputs leave straight from the adders.
module ripple4 (A, B, CI, S, CO, D, E);
  input [3:0] A, B;
  input CI;
  output [3:0] S;
  output CO;
  output [4:0] D;
  output [4:0] E;

  wire c1, c2, c3, c4;
  wire sum0, sum1, sum2, sum3;
  wire b0_n, b1_n, b2_n, b3_n;
  wire one, zero;
  wire d1, d2, d3, d4;
  wire diff0, diff1, diff2, diff3, diff4;
  wire x1, x2, x3;

  // chain 1
  evt_ema_1  bit0 (.A(A[0]), .B(B[0]), .CI(CI), .CO(c1), .S(sum0));
  evt_ama2_1 bit1 (.A(A[1]), .B(B[1]), .CI(c1), .CO(c2), .S(sum1));
  evt_ama2_1 bit2 (.A(A[2]), .B(B[2]), .CI(c2), .CO(c3), .S(sum2));
  evt_ema_1  bit3 (.A(A[3]), .B(B[3]), .CI(c3), .CO(c4), .S(sum3));

  // constants
  evt_tiehi  tie_one (.HI(one));
  evt_tielo  tie_zero (.LO(zero));

  // chain 2
  evt_inv_1  b_inv0 (.A(B[0]), .Y(b0_n));
  evt_inv_1  b_inv1 (.A(B[1]), .Y(b1_n));
  evt_inv_1  b_inv2 (.A(B[2]), .Y(b2_n));
  evt_inv_1  b_inv3 (.A(B[3]), .Y(b3_n));
  evt_sma_1  sub0 (.A(A[0]), .B(b0_n), .CI(one), .CO(d1), .S(diff0));
  evt_ama1_1 sub1 (.A(A[1]), .B(b1_n), .CI(d1), .CO(d2), .S(diff1));
  evt_sma_1  sub2 (.A(A[2]), .B(b2_n), .CI(d2), .CO(d3), .S(diff2));
  evt_ama1_1 sub3 (.A(A[3]), .B(b3_n), .CI(d3), .CO(d4), .S(diff3));

  // The sign adds 0 (A's extension), 1 (~B's) and d4. AMA1 is exact at A B CI = d4 0 1,
  // where it gives S = !d4. Its CO is not used.
  evt_ama1_1 sign (.A(d4), .B(zero), .CI(one), .CO(), .S(diff4));

  // chain 3
  evt_exa_1  xnor0 (.A(A[0]), .B(B[0]), .CI(CI), .CO(x1), .S(E[0]));
  evt_axa3_1 xnor1 (.A(A[1]), .B(B[1]), .CI(x1), .CO(x2), .S(E[1]));
  evt_axa3_1 xnor2 (.A(A[2]), .B(B[2]), .CI(x2), .CO(x3), .S(E[2]));
  evt_exa_1  xnor3 (.A(A[3]), .B(B[3]), .CI(x3), .CO(E[4]), .S(E[3]));

  // output buffers of chains 1 and 2
  evt_buf_1  s_buf0 (.A(sum0), .X(S[0]));
  evt_buf_1  s_buf1 (.A(sum1), .X(S[1]));
  evt_buf_1  s_buf2 (.A(sum2), .X(S[2]));
  evt_buf_1  s_buf3 (.A(sum3), .X(S[3]));
  evt_buf_1  co_buf (.A(c4), .X(CO));
  evt_buf_1  d_buf0 (.A(diff0), .X(D[0]));
  evt_buf_1  d_buf1 (.A(diff1), .X(D[1]));
  evt_buf_1  d_buf2 (.A(diff2), .X(D[2]));
  evt_buf_1  d_buf3 (.A(diff3), .X(D[3]));
  evt_buf_1  d_buf4 (.A(diff4), .X(D[4]));
endmodule
