* Three cells, each read on its own; the middle one holds a card Igra does not read.
.subckt INV_a A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends

.subckt INV_b A VDD VSS Y
.param nf=2
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends

.subckt INV_c A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
