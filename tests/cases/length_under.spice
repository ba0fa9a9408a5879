* length_under: length_at less 5 nm
.subckt length_under A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.445u
.ends
