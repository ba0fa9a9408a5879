* port_twice: inverter with A listed twice on the .subckt line
.subckt port_twice A A Y VDD VSS
XN1 Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
