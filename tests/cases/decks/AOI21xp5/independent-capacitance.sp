* igra verify: AOI21xp5_ASAP7_75t_R A1 capacitance slew=10 [every input low]
* cell AOI21xp5_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 113 lines, sha256 f410b11def8dff6f0ff354564c165cf4d7078bff3925445200f311e6b73f653f

XAOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y AOI21xp5_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VA2_level A2_drv 0 0.0
Vsense_A2 A2_drv A2 0
VA1_e0 A1_e0 0 PWL(4.693782e-10 0 4.701282e-10 0.021 4.706282e-10 0.07 4.710657e-10 0.111121 4.715657e-10 0.15489 4.720657e-10 0.195562 4.725657e-10 0.233459 4.730657e-10 0.26887 4.736282e-10 0.306056 4.747532e-10 0.373242 4.753782e-10 0.407071 4.760032e-10 0.438805 4.773782e-10 0.502518 4.788782e-10 0.564588 4.806282e-10 0.63 4.818157e-10 0.671288 4.826907e-10 0.7)
VA1_e1 A1_e1 0 PWL(7.326907e-10 0.7 7.334407e-10 0.679 7.339407e-10 0.63 7.343782e-10 0.588879 7.348782e-10 0.54511 7.353782e-10 0.504438 7.358782e-10 0.466541 7.363782e-10 0.43113 7.369407e-10 0.393944 7.380657e-10 0.326758 7.386907e-10 0.292929 7.393157e-10 0.261195 7.406907e-10 0.197482 7.421907e-10 0.135411 7.439407e-10 0.07 7.451282e-10 0.0287119 7.460032e-10 0)
BA1 A1_drv 0 V = min(v(A1_e0), v(A1_e1))
Vsense_A1 A1_drv A1 0
VB_level B_drv 0 0.0
Vsense_B B_drv B 0
CY Y 0 3.6e-16

.tran 1e-12 9.96003e-10 0 1e-12 uic
.meas tran q1 INTEG i(Vsense_A1) FROM=4.68378e-10 TO=5.32691e-10
.meas tran q2 INTEG i(Vsense_A1) FROM=7.31691e-10 TO=7.96003e-10
.end
