* ripple4 without its E[4] port, no devices
.subckt ripple4 A[0] A[1] A[2] A[3] B[0] B[1] B[2] B[3] CI S[0] S[1] S[2] S[3] CO D[0] D[1] D[2] D[3] D[4] E[0] E[1] E[2] E[3] VDD VSS
.ends
