* wide_fit: NMOS as wide as max_fingers fingers of the NMOS window
.subckt wide_fit A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=2.6u l=0.45u
.ends
