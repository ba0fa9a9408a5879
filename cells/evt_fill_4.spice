* evt_fill_4
.subckt evt_fill_4 VDD VSS
.ends
