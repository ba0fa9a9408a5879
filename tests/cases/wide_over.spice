* wide_over: wide_fit plus 5 nm
.subckt wide_over A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=2.605u l=0.45u
.ends
