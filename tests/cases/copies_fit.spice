* copies_fit: inverter of 34 copies, 34 columns in 70 sites
.subckt copies_fit A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u m=34
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u m=34
.ends
