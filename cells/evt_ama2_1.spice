* evt_ama2_1: approximate mirror adder 2, S = CI & (!A | B), CO = A
.subckt evt_ama2_1 A B CI CO S VDD VSS
* CO buffered, not a wire from A
XNA an A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPA an A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNCO CO an VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPCO CO an VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
* sn = !(CI & (an | B))
XNCI sn CI n1 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XPCI sn CI VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNAN n1 an VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XPAN p1 an VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XNB n1 B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XPB sn B p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XNS S sn VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPS S sn VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
