* evt_tiehi: constant 1
.subckt evt_tiehi HI VDD VSS
* lo held low by a diode-connected NMOS and by an NMOS on the output
XN1 lo lo VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XN2 lo HI VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XP1 HI lo VDD VDD sg13_hv_pmos w=1.20u l=0.45u ng=1 m=1
.ends
