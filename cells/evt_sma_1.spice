* evt_sma_1: simplified mirror adder, S = CI & !(A ^ B), CO = B | (A & CI)
.subckt evt_sma_1 A B CI CO S VDD VSS
* con = !(B | (A & CI))
XN1 con B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN2 con A n1 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN3 n1 CI VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP1 p1 B VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP2 con A p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP3 con CI p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* sn = !(CI & (con | (A & B)))
XN4 sn CI n2 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN5 n2 con VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN6 n2 A n3 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN7 n3 B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP4 sn CI VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP5 sn con p2 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP6 p2 A VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP7 p2 B VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* outputs
XNCO CO con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPCO CO con VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNS S sn VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPS S sn VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
