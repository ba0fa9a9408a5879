* case_inv: two devices
.subckt case_inv A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
