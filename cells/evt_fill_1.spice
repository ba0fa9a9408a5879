* evt_fill_1
.subckt evt_fill_1 VDD VSS
.ends
