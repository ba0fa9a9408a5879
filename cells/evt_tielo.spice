* evt_tielo: constant 0
.subckt evt_tielo LO VDD VSS
* hi held high by a diode-connected PMOS and by a PMOS on the output
XP1 hi hi VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XP2 hi LO VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
XN1 LO hi VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
.ends
