* bad_model: a thin-oxide NMOS in a thick-oxide cell
.subckt bad_model A Y VDD VSS
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN1 Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
