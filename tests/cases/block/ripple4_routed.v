// ripple4_routed: made on commit 4a43312 by make block from build/block/ripple4.v, with one instance of each fill and two taps kept, and this line added
module ripple4 (CI,
    CO,
    A,
    B,
    D,
    E,
    S,
    VDD,
    VSS);
 input CI;
 output CO;
 input [3:0] A;
 input [3:0] B;
 output [4:0] D;
 output [4:0] E;
 output [3:0] S;
 inout VDD;
 inout VSS;

 wire b0_n;
 wire b1_n;
 wire b2_n;
 wire b3_n;
 wire c1;
 wire c2;
 wire c3;
 wire c4;
 wire d1;
 wire d2;
 wire d3;
 wire d4;
 wire diff0;
 wire diff1;
 wire diff2;
 wire diff3;
 wire diff4;
 wire one;
 wire sum0;
 wire sum1;
 wire sum2;
 wire sum3;
 wire x1;
 wire x2;
 wire x3;
 wire zero;

 evt_fill_1 FILLER_0_107 ();
 evt_fill_4 FILLER_0_112 ();
 evt_fill_2 FILLER_0_44 ();
 evt_tap PHY_EDGE_ROW_0_Left_6 ();
 evt_tap PHY_EDGE_ROW_0_Right_0 ();
 evt_inv_1 b_inv0 (.A(B[0]),
    .Y(b0_n));
 evt_inv_1 b_inv1 (.A(B[1]),
    .Y(b1_n));
 evt_inv_1 b_inv2 (.A(B[2]),
    .Y(b2_n));
 evt_inv_1 b_inv3 (.A(B[3]),
    .Y(b3_n));
 evt_ema_1 bit0 (.A(A[0]),
    .B(B[0]),
    .CI(CI),
    .CO(c1),
    .S(sum0));
 evt_ama2_1 bit1 (.A(A[1]),
    .B(B[1]),
    .CI(c1),
    .CO(c2),
    .S(sum1));
 evt_ama2_1 bit2 (.A(A[2]),
    .B(B[2]),
    .CI(c2),
    .CO(c3),
    .S(sum2));
 evt_ema_1 bit3 (.A(A[3]),
    .B(B[3]),
    .CI(c3),
    .CO(c4),
    .S(sum3));
 evt_buf_1 co_buf (.A(c4),
    .X(CO));
 evt_buf_1 d_buf0 (.A(diff0),
    .X(D[0]));
 evt_buf_1 d_buf1 (.A(diff1),
    .X(D[1]));
 evt_buf_1 d_buf2 (.A(diff2),
    .X(D[2]));
 evt_buf_1 d_buf3 (.A(diff3),
    .X(D[3]));
 evt_buf_1 d_buf4 (.A(diff4),
    .X(D[4]));
 evt_buf_1 s_buf0 (.A(sum0),
    .X(S[0]));
 evt_buf_1 s_buf1 (.A(sum1),
    .X(S[1]));
 evt_buf_1 s_buf2 (.A(sum2),
    .X(S[2]));
 evt_buf_1 s_buf3 (.A(sum3),
    .X(S[3]));
 evt_ama1_1 sign (.A(d4),
    .B(zero),
    .CI(one),
    .S(diff4));
 evt_sma_1 sub0 (.A(A[0]),
    .B(b0_n),
    .CI(one),
    .CO(d1),
    .S(diff0));
 evt_ama1_1 sub1 (.A(A[1]),
    .B(b1_n),
    .CI(d1),
    .CO(d2),
    .S(diff1));
 evt_sma_1 sub2 (.A(A[2]),
    .B(b2_n),
    .CI(d2),
    .CO(d3),
    .S(diff2));
 evt_ama1_1 sub3 (.A(A[3]),
    .B(b3_n),
    .CI(d3),
    .CO(d4),
    .S(diff3));
 evt_tiehi tie_one (.HI(one));
 evt_tielo tie_zero (.LO(zero));
 evt_exa_1 xnor0 (.A(A[0]),
    .B(B[0]),
    .CI(CI),
    .CO(x1),
    .S(E[0]));
 evt_axa3_1 xnor1 (.A(A[1]),
    .B(B[1]),
    .CI(x1),
    .CO(x2),
    .S(E[1]));
 evt_axa3_1 xnor2 (.A(A[2]),
    .B(B[2]),
    .CI(x2),
    .CO(x3),
    .S(E[2]));
 evt_exa_1 xnor3 (.A(A[3]),
    .B(B[3]),
    .CI(x3),
    .CO(E[4]),
    .S(E[3]));
endmodule
