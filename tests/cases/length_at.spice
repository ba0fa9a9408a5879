* length_at: NMOS at the Gat.a3 length
.subckt length_at A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
