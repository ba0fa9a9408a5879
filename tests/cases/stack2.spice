* stack2: NAND2, two NMOS in series on one diffusion, PMOS in parallel
.subckt stack2 A B Y VDD VSS
XN1 Y A mid VSS sg13_hv_nmos w=0.6u l=0.45u
XN2 mid B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XP2 Y B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
