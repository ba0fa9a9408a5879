* narrow_under: narrow_fit less 5 nm
.subckt narrow_under A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.295u l=0.45u
.ends
