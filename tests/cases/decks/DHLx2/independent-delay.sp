* igra verify: DHLx2_ASAP7_75t_R D->Q combinational fall slew=255 load=2.27 [CLK=1]
* cell DHLx2_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VCLK_level CLK_drv 0 0.7
Vsense_CLK CLK_drv CLK 0
VD_e0 D_e0 0 PWL(3.800745e-10 0.7 3.991995e-10 0.679 4.119495e-10 0.63 4.2310575e-10 0.588879 4.3585575e-10 0.54511 4.4860575e-10 0.504438 4.6135575e-10 0.466541 4.7410575e-10 0.43113 4.884495e-10 0.393944 5.17137e-10 0.326758 5.330745e-10 0.292929 5.49012e-10 0.261195 5.840745e-10 0.197482 6.223245e-10 0.135411 6.669495e-10 0.07 6.9723075e-10 0.0287119 7.1954325e-10 0)
BD D_drv 0 V = v(D_e0)
Vsense_D D_drv D 0
CQ Q 0 2.27e-15

.tran 1e-12 1.70962e-09 0 1e-12 uic
.meas tran pre FIND v(Q) AT=3.79074e-10
.meas tran d TRIG v(D) VAL=0.35 FALL=1 TD=3.80074e-10 TARG v(Q) VAL=0.35 FALL=1 TD=3.80074e-10
.meas tran t TRIG v(Q) VAL=0.63 FALL=1 TD=3.80074e-10 TARG v(Q) VAL=0.07 FALL=1 TD=3.80074e-10
.end
