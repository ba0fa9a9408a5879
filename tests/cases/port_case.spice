* port_case: inverter with ports A and a, which SPICE reads as one
.subckt port_case A a Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y a VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
