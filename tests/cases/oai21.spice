* oai21: Y = !((A + B) C)
.subckt oai21 A B C Y VDD VSS
XN1 Y A n VSS sg13_hv_nmos w=0.6u l=0.45u
XN2 Y B n VSS sg13_hv_nmos w=0.6u l=0.45u
XN3 n C VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP4 Y A m VDD sg13_hv_pmos w=1.2u l=0.45u
XP5 m B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XP6 Y C VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
