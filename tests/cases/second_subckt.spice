* second_subckt: the same cell defined twice
.subckt second_subckt A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
.subckt second_subckt A Y VDD VSS
XN2 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
