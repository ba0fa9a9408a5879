* case_fill: no device
.subckt case_fill VDD VSS
.ends
