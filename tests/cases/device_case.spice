* device_case: the buffer evt_buf_1 with its output NMOS named xn1 beside its input NMOS XN1
.subckt device_case A X VDD VSS
XN1 xn A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XP1 xn A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
xn1 X xn VSS VSS sg13_hv_nmos w=1.30u l=0.45u ng=2 m=1
XP2 X xn VDD VDD sg13_hv_pmos w=2.90u l=0.45u ng=2 m=1
.ends
