* A transistor between two cells, outside any .subckt.
.subckt INV_a A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
M9 Y A VSS VSS nmos_rvt l=20n nfin=2
.subckt INV_c A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
