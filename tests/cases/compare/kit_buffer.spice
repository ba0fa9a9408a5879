* Ports of the kit's buffer, without devices
.subckt sg13g2_buf_1 X A VDD VSS
.ends
