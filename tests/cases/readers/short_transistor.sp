* A transistor with one node too few (its bulk lost).
.subckt INV_a A VDD VSS Y
M0 Y A VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
