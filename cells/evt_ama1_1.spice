* evt_ama1_1: approximate mirror adder 1, S = !(B | (A & CI)), CO = B | (A & CI)
.subckt evt_ama1_1 A B CI CO S VDD VSS
* con = !(B | (A & CI))
XN1 con B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN2 con A n1 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN3 n1 CI VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP1 p1 B VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP2 con A p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP3 con CI p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* CO from con, S from its own pair so that neither output loads the other
XNCO CO con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPCO CO con VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNC c con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPC c con VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNS S c VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPS S c VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
