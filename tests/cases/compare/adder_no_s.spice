* An adder that lacks its S port
.subckt evt_ema_1 A B CI CO VDD VSS
.ends
