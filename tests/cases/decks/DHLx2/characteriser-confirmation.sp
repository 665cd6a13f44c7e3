* igra: DHLx2_ASAP7_75t_R confirmation of the recognised behaviour
* cell DHLx2_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0.7 9.466e-09 0.7 9.466375e-09 0.679 9.466625e-09 0.63 9.46684375e-09 0.588879 9.46709375e-09 0.54511 9.46734375e-09 0.504438 9.46759375e-09 0.466541 9.46784375e-09 0.43113 9.468125e-09 0.393944 9.4686875e-09 0.326758 9.469e-09 0.292929 9.4693125e-09 0.261195 9.47e-09 0.197482 9.47075e-09 0.135411 9.471625e-09 0.07 9.47221875e-09 0.0287119 9.47265625e-09 0 9.7793125e-09 0 9.7796875e-09 0.021 9.7799375e-09 0.07 9.78015625e-09 0.111121 9.78040625e-09 0.15489 9.78065625e-09 0.195562 9.78090625e-09 0.233459 9.78115625e-09 0.26887 9.7814375e-09 0.306056 9.782e-09 0.373242 9.7823125e-09 0.407071 9.782625e-09 0.438805 9.7833125e-09 0.502518 9.7840625e-09 0.564588 9.7849375e-09 0.63 9.78553125e-09 0.671288 9.78596875e-09 0.7 1.91519688e-08 0.7 1.91523438e-08 0.679 1.91525938e-08 0.63 1.91528125e-08 0.588879 1.91530625e-08 0.54511 1.91533125e-08 0.504438 1.91535625e-08 0.466541 1.91538125e-08 0.43113 1.91540937e-08 0.393944 1.91546563e-08 0.326758 1.91549688e-08 0.292929 1.91552812e-08 0.261195 1.91559688e-08 0.197482 1.91567187e-08 0.135411 1.91575938e-08 0.07 1.91581875e-08 0.0287119 1.9158625e-08 0 1.94652813e-08 0 1.94656563e-08 0.021 1.94659063e-08 0.07 1.9466125e-08 0.111121 1.9466375e-08 0.15489 1.9466625e-08 0.195562 1.9466875e-08 0.233459 1.9467125e-08 0.26887 1.94674062e-08 0.306056 1.94679688e-08 0.373242 1.94682813e-08 0.407071 1.94685937e-08 0.438805 1.94692813e-08 0.502518 1.94700312e-08 0.564588 1.94709063e-08 0.63 1.94715e-08 0.671288 1.94719375e-08 0.7)
VD D 0 PWL(0 0.7 9.62265625e-09 0.7 9.62303125e-09 0.679 9.62328125e-09 0.63 9.6235e-09 0.588879 9.62375e-09 0.54511 9.624e-09 0.504438 9.62425e-09 0.466541 9.6245e-09 0.43113 9.62478125e-09 0.393944 9.62534375e-09 0.326758 9.62565625e-09 0.292929 9.62596875e-09 0.261195 9.62665625e-09 0.197482 9.62740625e-09 0.135411 9.62828125e-09 0.07 9.628875e-09 0.0287119 9.6293125e-09 0 1.9308625e-08 0 1.9309e-08 0.021 1.930925e-08 0.07 1.93094688e-08 0.111121 1.93097188e-08 0.15489 1.93099688e-08 0.195562 1.93102188e-08 0.233459 1.93104688e-08 0.26887 1.931075e-08 0.306056 1.93113125e-08 0.373242 1.9311625e-08 0.407071 1.93119375e-08 0.438805 1.9312625e-08 0.502518 1.9313375e-08 0.564588 1.931425e-08 0.63 1.93148438e-08 0.671288 1.93152812e-08 0.7 2.88379375e-08 0.7 2.88383125e-08 0.679 2.88385625e-08 0.63 2.88387813e-08 0.588879 2.88390313e-08 0.54511 2.88392813e-08 0.504438 2.88395313e-08 0.466541 2.88397813e-08 0.43113 2.88400625e-08 0.393944 2.8840625e-08 0.326758 2.88409375e-08 0.292929 2.884125e-08 0.261195 2.88419375e-08 0.197482 2.88426875e-08 0.135411 2.88435625e-08 0.07 2.88441563e-08 0.0287119 2.88445937e-08 0 3.82105938e-08 0 3.82109688e-08 0.021 3.82112188e-08 0.07 3.82114375e-08 0.111121 3.82116875e-08 0.15489 3.82119375e-08 0.195562 3.82121875e-08 0.233459 3.82124375e-08 0.26887 3.82127188e-08 0.306056 3.82132813e-08 0.373242 3.82135938e-08 0.407071 3.82139063e-08 0.438805 3.82145938e-08 0.502518 3.82153438e-08 0.564588 3.82162188e-08 0.63 3.82168125e-08 0.671288 3.821725e-08 0.7)
CQ Q 0 4.608e-14

.save v(CLK) v(D) v(Q)
.tran 1e-11 4.75933e-08 uic
.meas tran v0_q FIND v(Q) AT=9.62266e-09
.meas tran v1_q FIND v(Q) AT=9.77931e-09
.meas tran v2_q FIND v(Q) AT=1.9152e-08
.meas tran v3_q FIND v(Q) AT=1.93086e-08
.meas tran v4_q FIND v(Q) AT=1.94653e-08
.meas tran v5_q FIND v(Q) AT=2.88379e-08
.meas tran v6_q FIND v(Q) AT=3.82106e-08
.meas tran v7_q FIND v(Q) AT=4.75833e-08
.meas tran d2 TRIG v(CLK) VAL=0.35 RISE=1 TD=9.77931e-09 TARG v(Q) VAL=0.35 FALL=1 TD=9.77931e-09
.meas tran t2 TRIG v(Q) VAL=0.63 FALL=1 TD=9.77931e-09 TARG v(Q) VAL=0.07 FALL=1 TD=9.77931e-09
.meas tran pre2 FIND v(Q) AT=9.77931e-09
.meas tran d5 TRIG v(CLK) VAL=0.35 RISE=1 TD=1.94653e-08 TARG v(Q) VAL=0.35 RISE=1 TD=1.94653e-08
.meas tran t5 TRIG v(Q) VAL=0.07 RISE=1 TD=1.94653e-08 TARG v(Q) VAL=0.63 RISE=1 TD=1.94653e-08
.meas tran pre5 FIND v(Q) AT=1.94653e-08
.meas tran d6 TRIG v(D) VAL=0.35 FALL=1 TD=2.88379e-08 TARG v(Q) VAL=0.35 FALL=1 TD=2.88379e-08
.meas tran t6 TRIG v(Q) VAL=0.63 FALL=1 TD=2.88379e-08 TARG v(Q) VAL=0.07 FALL=1 TD=2.88379e-08
.meas tran pre6 FIND v(Q) AT=2.88379e-08
.meas tran d7 TRIG v(D) VAL=0.35 RISE=1 TD=3.82106e-08 TARG v(Q) VAL=0.35 RISE=1 TD=3.82106e-08
.meas tran t7 TRIG v(Q) VAL=0.07 RISE=1 TD=3.82106e-08 TARG v(Q) VAL=0.63 RISE=1 TD=3.82106e-08
.meas tran pre7 FIND v(Q) AT=3.82106e-08
.end
