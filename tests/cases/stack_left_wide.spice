* stack_left_wide: two NMOS in series, the wider first, their shared node a port
.subckt stack_left_wide A B Y Z VDD VSS
XN1 Y A Z VSS sg13_hv_nmos w=0.6u l=0.45u
XN2 Z B VSS VSS sg13_hv_nmos w=0.4u l=0.45u
.ends
