* Ports of our buffer, without devices
.subckt evt_buf_1 A X VDD VSS
.ends
