* notch: NAND2 whose NMOS stack has unequal widths, Y = !(A B)
.subckt notch A B Y VDD VSS
XN1 Y A n VSS sg13_hv_nmos w=0.40u l=0.45u
XN2 n B VSS VSS sg13_hv_nmos w=0.65u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.20u l=0.45u
XP2 Y B VDD VDD sg13_hv_pmos w=1.20u l=0.45u
.ends
