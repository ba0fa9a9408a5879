* evt_inv_1 cut short before its .ends, as an extraction stopped part way leaves it
* (the first four lines of tests/fixtures/characterise/evt_inv_1.spice under this comment)
* evt_inv_1, extracted by Magic
.subckt evt_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos ad=0.408p pd=3.08u as=0.408p ps=3.08u w=1.2u l=0.45u pre_layout=0
X1 Y A VSS VSS sg13_hv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.45u pre_layout=0
