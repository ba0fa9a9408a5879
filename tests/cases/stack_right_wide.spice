* stack_right_wide: stack_left_wide with the two widths swapped
.subckt stack_right_wide A B Y Z VDD VSS
XN1 Y A Z VSS sg13_hv_nmos w=0.4u l=0.45u
XN2 Z B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
