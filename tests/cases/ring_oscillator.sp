* Written for Igra's tests: an enabled three-stage ring oscillator. It never settles, so Igra must
* say so and refuse it.
.subckt RING EN Y VDD VSS
MP1 a EN VDD VDD pmos_rvt l=20n nfin=1
MP2 a Y VDD VDD pmos_rvt l=20n nfin=1
MN1 a EN n1 VSS nmos_rvt l=20n nfin=1
MN2 n1 Y VSS VSS nmos_rvt l=20n nfin=1
MP3 b a VDD VDD pmos_rvt l=20n nfin=1
MN3 b a VSS VSS nmos_rvt l=20n nfin=1
MP4 Y b VDD VDD pmos_rvt l=20n nfin=1
MN4 Y b VSS VSS nmos_rvt l=20n nfin=1
.ends
