* Written for Igra's netlist reader tests: continuation lines, $ comments, a nested subcircuit.
.SUBCKT PM_inv%A vss 1 2 $ a parasitic net like Calibre's
r1 1 2 5.5 $w=1e-08 $layer=M1
c1 2 vss 0.01f
.ends
.subckt INV_case A VDD VSS
+ Y
x_pm vss A N_g PM_inv%A
M0 Y N_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
MM1 Y N_g VDD VDD pmos_rvt l=20n
+ w=81.0n nfin=3
.ENDS
