* evt_fill_2: filler
.subckt evt_fill_2 VDD VSS
.ends
