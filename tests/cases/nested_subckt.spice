* nested_subckt: a second .subckt opens before the first is closed
.subckt nested_subckt A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.subckt pullup A Y VDD
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
.ends
