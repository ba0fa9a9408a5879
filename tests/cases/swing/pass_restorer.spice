* Pass-transistor stand-ins for the swing bench's probe: an NMOS passes A to n and evt_inv_1 restores it to Y
* In kept_restorer a weak PMOS keeper, gated by Y, pulls n to VDD; in pass_restorer n stops a threshold short of VDD
.subckt kept_restorer A Y VDD VSS
Xpass A VDD n VSS sg13_hv_nmos w=0.6u l=0.45u
Xkeep n Y VDD VDD sg13_hv_pmos w=0.3u l=2u
Xrestore n Y VDD VSS evt_inv_1
.ends

.subckt pass_restorer A Y VDD VSS
Xpass A VDD n VSS sg13_hv_nmos w=0.6u l=0.45u
Xrestore n Y VDD VSS evt_inv_1
.ends
