* no ripple4 here
.subckt ripple3 A B CI S CO VDD VSS
.ends
