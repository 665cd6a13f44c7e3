* igra: DFFHQNx1_ASAP7_75t_R confirmation of the recognised behaviour
* cell DFFHQNx1_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 9.466e-09 0 9.466375e-09 0.021 9.466625e-09 0.07 9.46684375e-09 0.111121 9.46709375e-09 0.15489 9.46734375e-09 0.195562 9.46759375e-09 0.233459 9.46784375e-09 0.26887 9.468125e-09 0.306056 9.4686875e-09 0.373242 9.469e-09 0.407071 9.4693125e-09 0.438805 9.47e-09 0.502518 9.47075e-09 0.564588 9.471625e-09 0.63 9.47221875e-09 0.671288 9.47265625e-09 0.7 1.88386563e-08 0.7 1.88390313e-08 0.679 1.88392813e-08 0.63 1.88395e-08 0.588879 1.883975e-08 0.54511 1.884e-08 0.504438 1.884025e-08 0.466541 1.88405e-08 0.43113 1.88407813e-08 0.393944 1.88413438e-08 0.326758 1.88416563e-08 0.292929 1.88419688e-08 0.261195 1.88426563e-08 0.197482 1.88434063e-08 0.135411 1.88442813e-08 0.07 1.8844875e-08 0.0287119 1.88453125e-08 0 1.91519688e-08 0 1.91523438e-08 0.021 1.91525938e-08 0.07 1.91528125e-08 0.111121 1.91530625e-08 0.15489 1.91533125e-08 0.195562 1.91535625e-08 0.233459 1.91538125e-08 0.26887 1.91540937e-08 0.306056 1.91546563e-08 0.373242 1.91549688e-08 0.407071 1.91552812e-08 0.438805 1.91559688e-08 0.502518 1.91567187e-08 0.564588 1.91575938e-08 0.63 1.91581875e-08 0.671288 1.9158625e-08 0.7 2.8524625e-08 0.7 2.8525e-08 0.679 2.852525e-08 0.63 2.85254688e-08 0.588879 2.85257188e-08 0.54511 2.85259688e-08 0.504438 2.85262188e-08 0.466541 2.85264688e-08 0.43113 2.852675e-08 0.393944 2.85273125e-08 0.326758 2.8527625e-08 0.292929 2.85279375e-08 0.261195 2.8528625e-08 0.197482 2.8529375e-08 0.135411 2.853025e-08 0.07 2.85308438e-08 0.0287119 2.85312813e-08 0 2.88379375e-08 0 2.88383125e-08 0.021 2.88385625e-08 0.07 2.88387813e-08 0.111121 2.88390313e-08 0.15489 2.88392813e-08 0.195562 2.88395313e-08 0.233459 2.88397813e-08 0.26887 2.88400625e-08 0.306056 2.8840625e-08 0.373242 2.88409375e-08 0.407071 2.884125e-08 0.438805 2.88419375e-08 0.502518 2.88426875e-08 0.564588 2.88435625e-08 0.63 2.88441563e-08 0.671288 2.88445937e-08 0.7)
VD D 0 PWL(0 0.7 1.89953125e-08 0.7 1.89956875e-08 0.679 1.89959375e-08 0.63 1.89961563e-08 0.588879 1.89964063e-08 0.54511 1.89966563e-08 0.504438 1.89969063e-08 0.466541 1.89971563e-08 0.43113 1.89974375e-08 0.393944 1.8998e-08 0.326758 1.89983125e-08 0.292929 1.8998625e-08 0.261195 1.89993125e-08 0.197482 1.90000625e-08 0.135411 1.90009375e-08 0.07 1.90015313e-08 0.0287119 1.90019687e-08 0 2.86812813e-08 0 2.86816563e-08 0.021 2.86819063e-08 0.07 2.8682125e-08 0.111121 2.8682375e-08 0.15489 2.8682625e-08 0.195562 2.8682875e-08 0.233459 2.8683125e-08 0.26887 2.86834063e-08 0.306056 2.86839688e-08 0.373242 2.86842813e-08 0.407071 2.86845938e-08 0.438805 2.86852813e-08 0.502518 2.86860313e-08 0.564588 2.86869063e-08 0.63 2.86875e-08 0.671288 2.86879375e-08 0.7)
CQN QN 0 4.608e-14

.save v(CLK) v(QN)
.tran 1e-11 3.82206e-08 uic
.meas tran v0_qn FIND v(QN) AT=1.88387e-08
.meas tran v1_qn FIND v(QN) AT=1.89953e-08
.meas tran v2_qn FIND v(QN) AT=1.9152e-08
.meas tran v3_qn FIND v(QN) AT=2.85246e-08
.meas tran v4_qn FIND v(QN) AT=2.86813e-08
.meas tran v5_qn FIND v(QN) AT=2.88379e-08
.meas tran v6_qn FIND v(QN) AT=3.82106e-08
.meas tran d3 TRIG v(CLK) VAL=0.35 RISE=1 TD=1.9152e-08 TARG v(QN) VAL=0.35 RISE=1 TD=1.9152e-08
.meas tran t3 TRIG v(QN) VAL=0.07 RISE=1 TD=1.9152e-08 TARG v(QN) VAL=0.63 RISE=1 TD=1.9152e-08
.meas tran pre3 FIND v(QN) AT=1.9152e-08
.meas tran d6 TRIG v(CLK) VAL=0.35 RISE=1 TD=2.88379e-08 TARG v(QN) VAL=0.35 FALL=1 TD=2.88379e-08
.meas tran t6 TRIG v(QN) VAL=0.63 FALL=1 TD=2.88379e-08 TARG v(QN) VAL=0.07 FALL=1 TD=2.88379e-08
.meas tran pre6 FIND v(QN) AT=2.88379e-08
.end
