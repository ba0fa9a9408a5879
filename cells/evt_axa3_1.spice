* evt_axa3_1: approximate full adder AXA3 on a pass-transistor XNOR core
* The device order and the drain and source sides steer the synthesiser's placement search.
.subckt evt_axa3_1 A B CI CO S VDD VSS
* input inverters
XPA an A VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XPB VDD B bn VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNA an A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XNC cin CI VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPC cin CI VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNB bn B VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
* sum
XP6 VDD CI sn VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP5 x cin sn VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN5 sn CI x VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
* outputs
XNCO CO con VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPCO VDD con CO VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XNS S sn VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XPS VDD sn S VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
* carry
XN3 con x cin VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP3 con xnor cin VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XN4 an xnor con VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP4 an x con VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
* x and the keeper
XNX x xnor VSS VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XPX x xnor VDD VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XPK xnor x VDD VDD sg13_hv_pmos w=0.30u l=0.45u ng=1 m=1
* xnor of an and bn
XN2 xnor bn an VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XN1 xnor an bn VSS sg13_hv_nmos w=0.65u l=0.45u ng=1 m=1
XP2 xnor bn p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
XP1 VDD an p1 VDD sg13_hv_pmos w=1.45u l=0.45u ng=1 m=1
.ends
