* narrow_fit: NMOS exactly as wide as the contact minimum width
.subckt narrow_fit A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends
