* evt_exa_1: exact full adder on a pass-transistor XNOR core
* The device order and the drain and source sides steer the synthesiser's placement search.
* This order routes, and a netlist grouped by stage did not.
.subckt evt_exa_1 A B CI CO S VDD VSS
* B inverter
XPB VDD B bn VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNB bn B VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
* CO inverter
XPCO VDD con CO VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNCO CO con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
* x
XPX VDD xnor x VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XNX VSS xnor x VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* sum
XP5 sn cin x VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN6 xnor cin sn VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP6 sn CI xnor VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN5 sn CI x VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* keeper
XPK VDD x xnor VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
* carry
XP3 cin xnor con VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN4 con xnor an VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP4 con x an VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN3 con x cin VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* xnor, an side
XP1 VDD an p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN1 bn an xnor VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* S inverter
XPS VDD sn S VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNS S sn VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
* xnor, bn side
XP2 xnor bn p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN2 xnor bn an VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* A and CI inverters
XPA an A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNA an A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPC VDD CI cin VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNC cin CI VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
.ends
