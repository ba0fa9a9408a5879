* drain_is_source: inverter whose NMOS has drain and source both on Y
.subckt drain_is_source A Y VDD VSS
XN1 Y A Y VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
