* inverter: sizes in three notations, the PMOS L on a continuation line
.subckt inverter A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.60u l=450n ng=1 m=1
XP1 Y A VDD VDD sg13_hv_pmos w=1.2e-6
+ l=0.45u
.ends
