* nmos_branch: inverter with an NMOS branch x, z that reaches only VSS
.subckt nmos_branch A B Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN2 x B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XN3 x A z VSS sg13_hv_nmos w=0.6u l=0.45u
XN4 z B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
