* case_and2: six devices, one of them on a continued line
.subckt case_and2 A B Y VDD VSS
XN1 n1 A n2 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN2 n2 B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP1 n1 A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XP2 n1 B VDD VDD
+ sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XN3 Y n1 VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XP3 Y n1 VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
