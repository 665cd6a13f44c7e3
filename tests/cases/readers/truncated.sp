* A cell cut off before its .ends.
.subckt INV_a A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
