// ripple4_routed: ripple4 in the shape of OpenROAD's write_verilog, with tap and fill instances
module ripple4 (CI,
    CO,
    A,
    B,
    S);
 input CI;
 output CO;
 input [3:0] A;
 input [3:0] B;
 output [3:0] S;

 wire c1;
 wire c2;
 wire c3;
 wire c4;
 wire c4n;

 evt_tap TAP_0 ();
 evt_tap TAP_1 ();
 evt_ema_1 bit0 (.A(A[0]),
    .B(B[0]),
    .CI(CI),
    .CO(c1),
    .S(S[0]));
 evt_ama2_1 bit1 (.A(A[1]),
    .B(B[1]),
    .CI(c1),
    .CO(c2),
    .S(S[1]));
 evt_ama2_1 bit2 (.A(A[2]),
    .B(B[2]),
    .CI(c2),
    .CO(c3),
    .S(S[2]));
 evt_ema_1 bit3 (.A(A[3]),
    .B(B[3]),
    .CI(c3),
    .CO(c4),
    .S(S[3]));
 evt_inv_1 co_inv0 (.A(c4),
    .Y(c4n));
 evt_inv_1 co_inv1 (.A(c4n),
    .Y(CO));
 evt_fill_4 FILLER_0_0 ();
 evt_fill_2 FILLER_0_1 ();
 evt_fill_1 FILLER_1_0 ();
endmodule
