* igra: DFFHQNx1_ASAP7_75t_R delay
* cell DFFHQNx1_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 3.94e-10 0 3.94375e-10 0.021 3.94625e-10 0.07 3.9484375e-10 0.111121 3.9509375e-10 0.15489 3.9534375e-10 0.195562 3.9559375e-10 0.233459 3.9584375e-10 0.26887 3.96125e-10 0.306056 3.966875e-10 0.373242 3.97e-10 0.407071 3.973125e-10 0.438805 3.98e-10 0.502518 3.9875e-10 0.564588 3.99625e-10 0.63 4.0021875e-10 0.671288 4.0065625e-10 0.7 6.9465625e-10 0.7 6.9503125e-10 0.679 6.9528125e-10 0.63 6.955e-10 0.588879 6.9575e-10 0.54511 6.96e-10 0.504438 6.9625e-10 0.466541 6.965e-10 0.43113 6.9678125e-10 0.393944 6.9734375e-10 0.326758 6.9765625e-10 0.292929 6.9796875e-10 0.261195 6.9865625e-10 0.197482 6.9940625e-10 0.135411 7.0028125e-10 0.07 7.00875e-10 0.0287119 7.013125e-10 0 1.00796875e-09 0 1.00834375e-09 0.021 1.00859375e-09 0.07 1.0088125e-09 0.111121 1.0090625e-09 0.15489 1.0093125e-09 0.195562 1.0095625e-09 0.233459 1.0098125e-09 0.26887 1.01009375e-09 0.306056 1.01065625e-09 0.373242 1.01096875e-09 0.407071 1.01128125e-09 0.438805 1.01196875e-09 0.502518 1.01271875e-09 0.564588 1.01359375e-09 0.63 1.0141875e-09 0.671288 1.014625e-09 0.7 1.308625e-09 0.7 1.309e-09 0.679 1.30925e-09 0.63 1.30946875e-09 0.588879 1.30971875e-09 0.54511 1.30996875e-09 0.504438 1.31021875e-09 0.466541 1.31046875e-09 0.43113 1.31075e-09 0.393944 1.3113125e-09 0.326758 1.311625e-09 0.292929 1.3119375e-09 0.261195 1.312625e-09 0.197482 1.313375e-09 0.135411 1.31425e-09 0.07 1.31484375e-09 0.0287119 1.31528125e-09 0 1.6219375e-09 0 1.6223125e-09 0.021 1.6225625e-09 0.07 1.62278125e-09 0.111121 1.62303125e-09 0.15489 1.62328125e-09 0.195562 1.62353125e-09 0.233459 1.62378125e-09 0.26887 1.6240625e-09 0.306056 1.624625e-09 0.373242 1.6249375e-09 0.407071 1.62525e-09 0.438805 1.6259375e-09 0.502518 1.6266875e-09 0.564588 1.6275625e-09 0.63 1.62815625e-09 0.671288 1.62859375e-09 0.7)
VD D 0 PWL(0 0.7 8.513125e-10 0.7 8.516875e-10 0.679 8.519375e-10 0.63 8.5215625e-10 0.588879 8.5240625e-10 0.54511 8.5265625e-10 0.504438 8.5290625e-10 0.466541 8.5315625e-10 0.43113 8.534375e-10 0.393944 8.54e-10 0.326758 8.543125e-10 0.292929 8.54625e-10 0.261195 8.553125e-10 0.197482 8.560625e-10 0.135411 8.569375e-10 0.07 8.5753125e-10 0.0287119 8.5796875e-10 0 1.46528125e-09 0 1.46565625e-09 0.021 1.46590625e-09 0.07 1.466125e-09 0.111121 1.466375e-09 0.15489 1.466625e-09 0.195562 1.466875e-09 0.233459 1.467125e-09 0.26887 1.46740625e-09 0.306056 1.46796875e-09 0.373242 1.46828125e-09 0.407071 1.46859375e-09 0.438805 1.46928125e-09 0.502518 1.47003125e-09 0.564588 1.47090625e-09 0.63 1.4715e-09 0.671288 1.4719375e-09 0.7)
CQN QN 0 7.2e-16

.save v(CLK) v(QN)
.tran 1e-11 1.93259e-09 uic
.meas tran v0_qn FIND v(QN) AT=6.94656e-10
.meas tran v1_qn FIND v(QN) AT=8.51313e-10
.meas tran v2_qn FIND v(QN) AT=1.00797e-09
.meas tran v3_qn FIND v(QN) AT=1.30862e-09
.meas tran v4_qn FIND v(QN) AT=1.46528e-09
.meas tran v5_qn FIND v(QN) AT=1.62194e-09
.meas tran v6_qn FIND v(QN) AT=1.92259e-09
.meas tran d3 TRIG v(CLK) VAL=0.35 RISE=1 TD=1.00797e-09 TARG v(QN) VAL=0.35 RISE=1 TD=1.00797e-09
.meas tran t3 TRIG v(QN) VAL=0.07 RISE=1 TD=1.00797e-09 TARG v(QN) VAL=0.63 RISE=1 TD=1.00797e-09
.meas tran pre3 FIND v(QN) AT=1.00797e-09
.meas tran d6 TRIG v(CLK) VAL=0.35 RISE=1 TD=1.62194e-09 TARG v(QN) VAL=0.35 FALL=1 TD=1.62194e-09
.meas tran t6 TRIG v(QN) VAL=0.63 FALL=1 TD=1.62194e-09 TARG v(QN) VAL=0.07 FALL=1 TD=1.62194e-09
.meas tran pre6 FIND v(QN) AT=1.62194e-09
.end
