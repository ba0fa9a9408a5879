* evt_fill_4: filler
.subckt evt_fill_4 VDD VSS
.ends
