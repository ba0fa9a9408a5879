* ref_adder: exact full adder from the kit's cells, with ideal wires between them
.subckt ref_adder A B CI CO S VDD VSS
* P = A ^ B, G = A & B
xp P A B VDD VSS sg13g2_xor2_1
xg G A B VDD VSS sg13g2_and2_1
* S = P ^ CI, CO = (P & CI) | G
xs S P CI VDD VSS sg13g2_xor2_1
xco CO P CI G VDD VSS sg13g2_a21o_1
.ends
