* igra: AOI21xp5_ASAP7_75t_R A2 capacitance
* cell AOI21xp5_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 113 lines, sha256 f410b11def8dff6f0ff354564c165cf4d7078bff3925445200f311e6b73f653f

XAOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y AOI21xp5_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VA2 A2 0 PWL(0 0 3.94e-10 0 3.97e-10 0.021 3.99e-10 0.07 4.0075e-10 0.111121 4.0275e-10 0.15489 4.0475e-10 0.195562 4.0675e-10 0.233459 4.0875e-10 0.26887 4.11e-10 0.306056 4.155e-10 0.373242 4.18e-10 0.407071 4.205e-10 0.438805 4.26e-10 0.502518 4.32e-10 0.564588 4.39e-10 0.63 4.4375e-10 0.671288 4.4725e-10 0.7 7.4125e-10 0.7 7.4425e-10 0.679 7.4625e-10 0.63 7.48e-10 0.588879 7.5e-10 0.54511 7.52e-10 0.504438 7.54e-10 0.466541 7.56e-10 0.43113 7.5825e-10 0.393944 7.6275e-10 0.326758 7.6525e-10 0.292929 7.6775e-10 0.261195 7.7325e-10 0.197482 7.7925e-10 0.135411 7.8625e-10 0.07 7.91e-10 0.0287119 7.945e-10 0 1.38915625e-09 0 1.39215625e-09 0.021 1.39415625e-09 0.07 1.39590625e-09 0.111121 1.39790625e-09 0.15489 1.39990625e-09 0.195562 1.40190625e-09 0.233459 1.40390625e-09 0.26887 1.40615625e-09 0.306056 1.41065625e-09 0.373242 1.41315625e-09 0.407071 1.41565625e-09 0.438805 1.42115625e-09 0.502518 1.42715625e-09 0.564588 1.43415625e-09 0.63 1.43890625e-09 0.671288 1.44240625e-09 0.7 1.73640625e-09 0.7 1.73940625e-09 0.679 1.74140625e-09 0.63 1.74315625e-09 0.588879 1.74515625e-09 0.54511 1.74715625e-09 0.504438 1.74915625e-09 0.466541 1.75115625e-09 0.43113 1.75340625e-09 0.393944 1.75790625e-09 0.326758 1.76040625e-09 0.292929 1.76290625e-09 0.261195 1.76840625e-09 0.197482 1.77440625e-09 0.135411 1.78140625e-09 0.07 1.78615625e-09 0.0287119 1.78965625e-09 0 2.54096875e-09 0 2.54396875e-09 0.021 2.54596875e-09 0.07 2.54771875e-09 0.111121 2.54971875e-09 0.15489 2.55171875e-09 0.195562 2.55371875e-09 0.233459 2.55571875e-09 0.26887 2.55796875e-09 0.306056 2.56246875e-09 0.373242 2.56496875e-09 0.407071 2.56746875e-09 0.438805 2.57296875e-09 0.502518 2.57896875e-09 0.564588 2.58596875e-09 0.63 2.59071875e-09 0.671288 2.59421875e-09 0.7 2.88821875e-09 0.7 2.89121875e-09 0.679 2.89321875e-09 0.63 2.89496875e-09 0.588879 2.89696875e-09 0.54511 2.89896875e-09 0.504438 2.90096875e-09 0.466541 2.90296875e-09 0.43113 2.90521875e-09 0.393944 2.90971875e-09 0.326758 2.91221875e-09 0.292929 2.91471875e-09 0.261195 2.92021875e-09 0.197482 2.92621875e-09 0.135411 2.93321875e-09 0.07 2.93796875e-09 0.0287119 2.94146875e-09 0 3.536125e-09 0 3.539125e-09 0.021 3.541125e-09 0.07 3.542875e-09 0.111121 3.544875e-09 0.15489 3.546875e-09 0.195562 3.548875e-09 0.233459 3.550875e-09 0.26887 3.553125e-09 0.306056 3.557625e-09 0.373242 3.560125e-09 0.407071 3.562625e-09 0.438805 3.568125e-09 0.502518 3.574125e-09 0.564588 3.581125e-09 0.63 3.585875e-09 0.671288 3.589375e-09 0.7 3.883375e-09 0.7 3.886375e-09 0.679 3.888375e-09 0.63 3.890125e-09 0.588879 3.892125e-09 0.54511 3.894125e-09 0.504438 3.896125e-09 0.466541 3.898125e-09 0.43113 3.900375e-09 0.393944 3.904875e-09 0.326758 3.907375e-09 0.292929 3.909875e-09 0.261195 3.915375e-09 0.197482 3.921375e-09 0.135411 3.928375e-09 0.07 3.933125e-09 0.0287119 3.936625e-09 0)
VA1 A1 0 PWL(0 0 2.08365625e-09 0 2.08403125e-09 0.021 2.08428125e-09 0.07 2.0845e-09 0.111121 2.08475e-09 0.15489 2.085e-09 0.195562 2.08525e-09 0.233459 2.0855e-09 0.26887 2.08578125e-09 0.306056 2.08634375e-09 0.373242 2.08665625e-09 0.407071 2.08696875e-09 0.438805 2.08765625e-09 0.502518 2.08840625e-09 0.564588 2.08928125e-09 0.63 2.089875e-09 0.671288 2.0903125e-09 0.7)
VB B 0 PWL(0 0 1.0885e-09 0 1.088875e-09 0.021 1.089125e-09 0.07 1.08934375e-09 0.111121 1.08959375e-09 0.15489 1.08984375e-09 0.195562 1.09009375e-09 0.233459 1.09034375e-09 0.26887 1.090625e-09 0.306056 1.0911875e-09 0.373242 1.0915e-09 0.407071 1.0918125e-09 0.438805 1.0925e-09 0.502518 1.09325e-09 0.564588 1.094125e-09 0.63 1.09471875e-09 0.671288 1.09515625e-09 0.7 2.2403125e-09 0.7 2.2406875e-09 0.679 2.2409375e-09 0.63 2.24115625e-09 0.588879 2.24140625e-09 0.54511 2.24165625e-09 0.504438 2.24190625e-09 0.466541 2.24215625e-09 0.43113 2.2424375e-09 0.393944 2.243e-09 0.326758 2.2433125e-09 0.292929 2.243625e-09 0.261195 2.2443125e-09 0.197482 2.2450625e-09 0.135411 2.2459375e-09 0.07 2.24653125e-09 0.0287119 2.24696875e-09 0 3.23546875e-09 0 3.23584375e-09 0.021 3.23609375e-09 0.07 3.2363125e-09 0.111121 3.2365625e-09 0.15489 3.2368125e-09 0.195562 3.2370625e-09 0.233459 3.2373125e-09 0.26887 3.23759375e-09 0.306056 3.23815625e-09 0.373242 3.23846875e-09 0.407071 3.23878125e-09 0.438805 3.23946875e-09 0.502518 3.24021875e-09 0.564588 3.24109375e-09 0.63 3.2416875e-09 0.671288 3.242125e-09 0.7)
CY Y 0 7.2e-16

.save i(VA2) v(Y)
.tran 1e-11 4.24063e-09 uic
.meas tran v0_y FIND v(Y) AT=7.4125e-10
.meas tran v1_y FIND v(Y) AT=1.0885e-09
.meas tran v2_y FIND v(Y) AT=1.38916e-09
.meas tran v3_y FIND v(Y) AT=1.73641e-09
.meas tran v4_y FIND v(Y) AT=2.08366e-09
.meas tran v5_y FIND v(Y) AT=2.24031e-09
.meas tran v6_y FIND v(Y) AT=2.54097e-09
.meas tran v7_y FIND v(Y) AT=2.88822e-09
.meas tran v8_y FIND v(Y) AT=3.23547e-09
.meas tran v9_y FIND v(Y) AT=3.53613e-09
.meas tran v10_y FIND v(Y) AT=3.88338e-09
.meas tran v11_y FIND v(Y) AT=4.23063e-09
.meas tran q0_r INTEG i(VA2) FROM=3.94e-10 TO=4.6725e-10
.meas tran q1_f INTEG i(VA2) FROM=7.4125e-10 TO=8.145e-10
.meas tran q3_r INTEG i(VA2) FROM=1.38916e-09 TO=1.46241e-09
.meas tran q4_f INTEG i(VA2) FROM=1.73641e-09 TO=1.80966e-09
.meas tran q7_r INTEG i(VA2) FROM=2.54097e-09 TO=2.61422e-09
.meas tran q8_f INTEG i(VA2) FROM=2.88822e-09 TO=2.96147e-09
.meas tran q10_r INTEG i(VA2) FROM=3.53613e-09 TO=3.60938e-09
.meas tran q11_f INTEG i(VA2) FROM=3.88338e-09 TO=3.95663e-09
.end
