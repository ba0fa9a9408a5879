* evt_ema_1: exact mirror full adder
.subckt evt_ema_1 A B CI CO S VDD VSS
* carry
XN1 n1 A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP1 p1 A VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN2 n1 B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP2 p1 B VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN3 con CI n1 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP3 con CI p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN4 n2 A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP4 p2 A VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN5 con B n2 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP5 con B p2 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* sum
XN6 n3 A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP6 p3 A VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN7 n3 B VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP7 p3 B VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN8 n3 CI VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP8 p3 CI VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN9 sn con n3 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP9 sn con p3 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN10 n4 A VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP10 p4 A VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN11 n5 B n4 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP11 p5 B p4 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN12 sn CI n5 VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP12 sn CI p5 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* outputs
XNCO CO con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPCO CO con VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNS S sn VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPS S sn VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
