* igra: DHLx2_ASAP7_75t_R delay
* cell DHLx2_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0.7 3.94e-10 0.7 3.94375e-10 0.679 3.94625e-10 0.63 3.9484375e-10 0.588879 3.9509375e-10 0.54511 3.9534375e-10 0.504438 3.9559375e-10 0.466541 3.9584375e-10 0.43113 3.96125e-10 0.393944 3.966875e-10 0.326758 3.97e-10 0.292929 3.973125e-10 0.261195 3.98e-10 0.197482 3.9875e-10 0.135411 3.99625e-10 0.07 4.0021875e-10 0.0287119 4.0065625e-10 0 7.073125e-10 0 7.076875e-10 0.021 7.079375e-10 0.07 7.0815625e-10 0.111121 7.0840625e-10 0.15489 7.0865625e-10 0.195562 7.0890625e-10 0.233459 7.0915625e-10 0.26887 7.094375e-10 0.306056 7.1e-10 0.373242 7.103125e-10 0.407071 7.10625e-10 0.438805 7.113125e-10 0.502518 7.120625e-10 0.564588 7.129375e-10 0.63 7.1353125e-10 0.671288 7.1396875e-10 0.7 1.00796875e-09 0.7 1.00834375e-09 0.679 1.00859375e-09 0.63 1.0088125e-09 0.588879 1.0090625e-09 0.54511 1.0093125e-09 0.504438 1.0095625e-09 0.466541 1.0098125e-09 0.43113 1.01009375e-09 0.393944 1.01065625e-09 0.326758 1.01096875e-09 0.292929 1.01128125e-09 0.261195 1.01196875e-09 0.197482 1.01271875e-09 0.135411 1.01359375e-09 0.07 1.0141875e-09 0.0287119 1.014625e-09 0 1.32128125e-09 0 1.32165625e-09 0.021 1.32190625e-09 0.07 1.322125e-09 0.111121 1.322375e-09 0.15489 1.322625e-09 0.195562 1.322875e-09 0.233459 1.323125e-09 0.26887 1.32340625e-09 0.306056 1.32396875e-09 0.373242 1.32428125e-09 0.407071 1.32459375e-09 0.438805 1.32528125e-09 0.502518 1.32603125e-09 0.564588 1.32690625e-09 0.63 1.3275e-09 0.671288 1.3279375e-09 0.7)
VD D 0 PWL(0 0 5.5065625e-10 0 5.5103125e-10 0.021 5.5128125e-10 0.07 5.515e-10 0.111121 5.5175e-10 0.15489 5.52e-10 0.195562 5.5225e-10 0.233459 5.525e-10 0.26887 5.5278125e-10 0.306056 5.5334375e-10 0.373242 5.5365625e-10 0.407071 5.5396875e-10 0.438805 5.5465625e-10 0.502518 5.5540625e-10 0.564588 5.5628125e-10 0.63 5.56875e-10 0.671288 5.573125e-10 0.7 1.164625e-09 0.7 1.165e-09 0.679 1.16525e-09 0.63 1.16546875e-09 0.588879 1.16571875e-09 0.54511 1.16596875e-09 0.504438 1.16621875e-09 0.466541 1.16646875e-09 0.43113 1.16675e-09 0.393944 1.1673125e-09 0.326758 1.167625e-09 0.292929 1.1679375e-09 0.261195 1.168625e-09 0.197482 1.169375e-09 0.135411 1.17025e-09 0.07 1.17084375e-09 0.0287119 1.17128125e-09 0)
CQ Q 0 7.2e-16

.save v(CLK) v(Q)
.tran 1e-11 1.63194e-09 uic
.meas tran v0_q FIND v(Q) AT=5.50656e-10
.meas tran v1_q FIND v(Q) AT=7.07313e-10
.meas tran v2_q FIND v(Q) AT=1.00797e-09
.meas tran v3_q FIND v(Q) AT=1.16463e-09
.meas tran v4_q FIND v(Q) AT=1.32128e-09
.meas tran v5_q FIND v(Q) AT=1.62194e-09
.meas tran d2 TRIG v(CLK) VAL=0.35 RISE=1 TD=7.07313e-10 TARG v(Q) VAL=0.35 RISE=1 TD=7.07313e-10
.meas tran t2 TRIG v(Q) VAL=0.07 RISE=1 TD=7.07313e-10 TARG v(Q) VAL=0.63 RISE=1 TD=7.07313e-10
.meas tran pre2 FIND v(Q) AT=7.07313e-10
.meas tran d5 TRIG v(CLK) VAL=0.35 RISE=1 TD=1.32128e-09 TARG v(Q) VAL=0.35 FALL=1 TD=1.32128e-09
.meas tran t5 TRIG v(Q) VAL=0.63 FALL=1 TD=1.32128e-09 TARG v(Q) VAL=0.07 FALL=1 TD=1.32128e-09
.meas tran pre5 FIND v(Q) AT=1.32128e-09
.end
