* evt_tap: well and substrate tie
.subckt evt_tap VDD VSS
.ends
