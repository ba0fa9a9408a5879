* ripple4 with plain port names in place of the layout labels, no devices
.subckt ripple4 A0 A1 A2 A3 B0 B1 B2 B3 CI S0 S1 S2 S3 CO D0 D1 D2 D3 D4 E0 E1 E2 E3 E4 VDD VSS
.ends
