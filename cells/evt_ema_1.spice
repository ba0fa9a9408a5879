* evt_ema_1: mirror adder
.subckt evt_ema_1 A B CI CO S VDD VSS
XP1 p1 A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN1 n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP2 p1 B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN2 n1 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP3 con CI p1 VDD sg13_hv_pmos w=1.2u l=0.45u
XN3 con CI n1 VSS sg13_hv_nmos w=0.6u l=0.45u
XP4 p2 A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN4 n2 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP5 con B p2 VDD sg13_hv_pmos w=1.2u l=0.45u
XN5 con B n2 VSS sg13_hv_nmos w=0.6u l=0.45u
XP6 p3 A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN6 n3 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP7 p3 B VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN7 n3 B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP8 p3 CI VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN8 n3 CI VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP9 sn con p3 VDD sg13_hv_pmos w=1.2u l=0.45u
XN9 sn con n3 VSS sg13_hv_nmos w=0.6u l=0.45u
XP10 p4 A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN10 n4 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP11 p5 B p4 VDD sg13_hv_pmos w=1.2u l=0.45u
XN11 n5 B n4 VSS sg13_hv_nmos w=0.6u l=0.45u
XP12 sn CI p5 VDD sg13_hv_pmos w=1.2u l=0.45u
XN12 sn CI n5 VSS sg13_hv_nmos w=0.6u l=0.45u
XP13 CO con VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN13 CO con VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP14 S sn VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XN14 S sn VSS VSS sg13_hv_nmos w=0.6u l=0.45u
.ends
