* A card outside the cells that would bring in more of the circuit.
.include other_cells.sp
.subckt INV_a A VDD VSS Y
M0 Y A VSS VSS nmos_rvt l=20n nfin=2
M1 Y A VDD VDD pmos_rvt l=20n nfin=2
.ends
