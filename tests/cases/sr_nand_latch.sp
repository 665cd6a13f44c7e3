* Written for Igra's tests: a set-reset latch of two cross-coupled NAND2s (two outputs, no clock).
* Igra must refuse it with a message, not guess a Liberty cell.
.subckt SR_NAND_LATCH SN RN Q QN VDD VSS
MP1 Q SN VDD VDD pmos_rvt l=20n nfin=2
MP2 Q QN VDD VDD pmos_rvt l=20n nfin=2
MN1 Q SN n1 VSS nmos_rvt l=20n nfin=2
MN2 n1 QN VSS VSS nmos_rvt l=20n nfin=2
MP3 QN RN VDD VDD pmos_rvt l=20n nfin=2
MP4 QN Q VDD VDD pmos_rvt l=20n nfin=2
MN3 QN RN n2 VSS nmos_rvt l=20n nfin=2
MN4 n2 Q VSS VSS nmos_rvt l=20n nfin=2
.ends
