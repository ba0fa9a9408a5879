* B1 ahead of A1, which ref_adder.spice does not expect
.subckt sg13g2_a21o_1 X B1 A1 A2 VDD VSS
.ends
