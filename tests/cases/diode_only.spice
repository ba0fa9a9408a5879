* diode_only: inverter with a node d whose only gate is its own NMOS diode
.subckt diode_only A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XP2 d A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN2 d d VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
