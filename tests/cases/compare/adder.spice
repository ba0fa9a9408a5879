* Ports of an adder, without devices
.subckt evt_ema_1 A B CI CO S VDD VSS
.ends
