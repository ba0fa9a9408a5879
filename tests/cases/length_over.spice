* length_over: length_at plus 5 nm
.subckt length_over A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.455u
.ends
