* copies_over: inverter of 35 copies, 35 columns in 72 sites
.subckt copies_over A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u m=35
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u m=35
.ends
