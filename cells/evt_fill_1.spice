* evt_fill_1: filler
.subckt evt_fill_1 VDD VSS
.ends
