* tgate_no_y: transmission gate from A with its output Y left off the port list
.subckt tgate_no_y A S SN VDD VSS
XN1 Y S A VSS sg13_hv_nmos w=0.6u l=0.45u
XP1 Y SN A VDD sg13_hv_pmos w=1.2u l=0.45u
.ends
