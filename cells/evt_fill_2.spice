* evt_fill_2
.subckt evt_fill_2 VDD VSS
.ends
