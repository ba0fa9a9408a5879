* rail_case: inverter whose NMOS source is spelled vss
.subckt rail_case A Y VDD VSS
XN1 Y A vss VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
