* igra: DHLx2_ASAP7_75t_R check tau=20.00ps
* cell DHLx2_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0.7 2.1e-11 0.7 2.1375e-11 0.679 2.1625e-11 0.63 2.184375e-11 0.588879 2.209375e-11 0.54511 2.234375e-11 0.504438 2.259375e-11 0.466541 2.284375e-11 0.43113 2.3125e-11 0.393944 2.36875e-11 0.326758 2.4e-11 0.292929 2.43125e-11 0.261195 2.5e-11 0.197482 2.575e-11 0.135411 2.6625e-11 0.07 2.721875e-11 0.0287119 2.765625e-11 0)
VD D 0 PWL(0 0 1e-12 0 1.375e-12 0.021 1.625e-12 0.07 1.84375e-12 0.111121 2.09375e-12 0.15489 2.34375e-12 0.195562 2.59375e-12 0.233459 2.84375e-12 0.26887 3.125e-12 0.306056 3.6875e-12 0.373242 4e-12 0.407071 4.3125e-12 0.438805 5e-12 0.502518 5.75e-12 0.564588 6.625e-12 0.63 7.21875e-12 0.671288 7.65625e-12 0.7)
CQ Q 0 7.2e-16

.save v(D) v(Q)
.tran 1e-11 3.31656e-10 uic
.meas tran start FIND v(Q) AT=0
.meas tran fin FIND v(Q) AT=3.21656e-10
.meas tran d TRIG v(D) VAL=0.35 RISE=1 TD=1e-12 TARG v(Q) VAL=0.35 RISE=1 TD=1e-12
.end
