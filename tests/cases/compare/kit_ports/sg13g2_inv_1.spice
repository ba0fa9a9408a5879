.subckt sg13g2_inv_1 Y A VDD VSS
.ends
