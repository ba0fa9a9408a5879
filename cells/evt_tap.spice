* evt_tap
.subckt evt_tap VDD VSS
.ends
