* igra: DHLx2_ASAP7_75t_R CLK capacitance
* cell DHLx2_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0.7 3.94e-10 0.7 3.97e-10 0.679 3.99e-10 0.63 4.0075e-10 0.588879 4.0275e-10 0.54511 4.0475e-10 0.504438 4.0675e-10 0.466541 4.0875e-10 0.43113 4.11e-10 0.393944 4.155e-10 0.326758 4.18e-10 0.292929 4.205e-10 0.261195 4.26e-10 0.197482 4.32e-10 0.135411 4.39e-10 0.07 4.4375e-10 0.0287119 4.4725e-10 0 7.4125e-10 0 7.4425e-10 0.021 7.4625e-10 0.07 7.48e-10 0.111121 7.5e-10 0.15489 7.52e-10 0.195562 7.54e-10 0.233459 7.56e-10 0.26887 7.5825e-10 0.306056 7.6275e-10 0.373242 7.6525e-10 0.407071 7.6775e-10 0.438805 7.7325e-10 0.502518 7.7925e-10 0.564588 7.8625e-10 0.63 7.91e-10 0.671288 7.945e-10 0.7 1.0885e-09 0.7 1.0915e-09 0.679 1.0935e-09 0.63 1.09525e-09 0.588879 1.09725e-09 0.54511 1.09925e-09 0.504438 1.10125e-09 0.466541 1.10325e-09 0.43113 1.1055e-09 0.393944 1.11e-09 0.326758 1.1125e-09 0.292929 1.115e-09 0.261195 1.1205e-09 0.197482 1.1265e-09 0.135411 1.1335e-09 0.07 1.13825e-09 0.0287119 1.14175e-09 0 1.43575e-09 0 1.43875e-09 0.021 1.44075e-09 0.07 1.4425e-09 0.111121 1.4445e-09 0.15489 1.4465e-09 0.195562 1.4485e-09 0.233459 1.4505e-09 0.26887 1.45275e-09 0.306056 1.45725e-09 0.373242 1.45975e-09 0.407071 1.46225e-09 0.438805 1.46775e-09 0.502518 1.47375e-09 0.564588 1.48075e-09 0.63 1.4855e-09 0.671288 1.489e-09 0.7 2.08365625e-09 0.7 2.08665625e-09 0.679 2.08865625e-09 0.63 2.09040625e-09 0.588879 2.09240625e-09 0.54511 2.09440625e-09 0.504438 2.09640625e-09 0.466541 2.09840625e-09 0.43113 2.10065625e-09 0.393944 2.10515625e-09 0.326758 2.10765625e-09 0.292929 2.11015625e-09 0.261195 2.11565625e-09 0.197482 2.12165625e-09 0.135411 2.12865625e-09 0.07 2.13340625e-09 0.0287119 2.13690625e-09 0 2.5875625e-09 0 2.5905625e-09 0.021 2.5925625e-09 0.07 2.5943125e-09 0.111121 2.5963125e-09 0.15489 2.5983125e-09 0.195562 2.6003125e-09 0.233459 2.6023125e-09 0.26887 2.6045625e-09 0.306056 2.6090625e-09 0.373242 2.6115625e-09 0.407071 2.6140625e-09 0.438805 2.6195625e-09 0.502518 2.6255625e-09 0.564588 2.6325625e-09 0.63 2.6373125e-09 0.671288 2.6408125e-09 0.7 2.9348125e-09 0.7 2.9378125e-09 0.679 2.9398125e-09 0.63 2.9415625e-09 0.588879 2.9435625e-09 0.54511 2.9455625e-09 0.504438 2.9475625e-09 0.466541 2.9495625e-09 0.43113 2.9518125e-09 0.393944 2.9563125e-09 0.326758 2.9588125e-09 0.292929 2.9613125e-09 0.261195 2.9668125e-09 0.197482 2.9728125e-09 0.135411 2.9798125e-09 0.07 2.9845625e-09 0.0287119 2.9880625e-09 0 3.43871875e-09 0 3.44171875e-09 0.021 3.44371875e-09 0.07 3.44546875e-09 0.111121 3.44746875e-09 0.15489 3.44946875e-09 0.195562 3.45146875e-09 0.233459 3.45346875e-09 0.26887 3.45571875e-09 0.306056 3.46021875e-09 0.373242 3.46271875e-09 0.407071 3.46521875e-09 0.438805 3.47071875e-09 0.502518 3.47671875e-09 0.564588 3.48371875e-09 0.63 3.48846875e-09 0.671288 3.49196875e-09 0.7 3.78596875e-09 0.7 3.78896875e-09 0.679 3.79096875e-09 0.63 3.79271875e-09 0.588879 3.79471875e-09 0.54511 3.79671875e-09 0.504438 3.79871875e-09 0.466541 3.80071875e-09 0.43113 3.80296875e-09 0.393944 3.80746875e-09 0.326758 3.80996875e-09 0.292929 3.81246875e-09 0.261195 3.81796875e-09 0.197482 3.82396875e-09 0.135411 3.83096875e-09 0.07 3.83571875e-09 0.0287119 3.83921875e-09 0 4.13321875e-09 0 4.13621875e-09 0.021 4.13821875e-09 0.07 4.13996875e-09 0.111121 4.14196875e-09 0.15489 4.14396875e-09 0.195562 4.14596875e-09 0.233459 4.14796875e-09 0.26887 4.15021875e-09 0.306056 4.15471875e-09 0.373242 4.15721875e-09 0.407071 4.15971875e-09 0.438805 4.16521875e-09 0.502518 4.17121875e-09 0.564588 4.17821875e-09 0.63 4.18296875e-09 0.671288 4.18646875e-09 0.7 4.48046875e-09 0.7 4.48346875e-09 0.679 4.48546875e-09 0.63 4.48721875e-09 0.588879 4.48921875e-09 0.54511 4.49121875e-09 0.504438 4.49321875e-09 0.466541 4.49521875e-09 0.43113 4.49746875e-09 0.393944 4.50196875e-09 0.326758 4.50446875e-09 0.292929 4.50696875e-09 0.261195 4.51246875e-09 0.197482 4.51846875e-09 0.135411 4.52546875e-09 0.07 4.53021875e-09 0.0287119 4.53371875e-09 0)
VD D 0 PWL(0 0 1.783e-09 0 1.783375e-09 0.021 1.783625e-09 0.07 1.78384375e-09 0.111121 1.78409375e-09 0.15489 1.78434375e-09 0.195562 1.78459375e-09 0.233459 1.78484375e-09 0.26887 1.785125e-09 0.306056 1.7856875e-09 0.373242 1.786e-09 0.407071 1.7863125e-09 0.438805 1.787e-09 0.502518 1.78775e-09 0.564588 1.788625e-09 0.63 1.78921875e-09 0.671288 1.78965625e-09 0.7 2.43090625e-09 0.7 2.43128125e-09 0.679 2.43153125e-09 0.63 2.43175e-09 0.588879 2.432e-09 0.54511 2.43225e-09 0.504438 2.4325e-09 0.466541 2.43275e-09 0.43113 2.43303125e-09 0.393944 2.43359375e-09 0.326758 2.43390625e-09 0.292929 2.43421875e-09 0.261195 2.43490625e-09 0.197482 2.43565625e-09 0.135411 2.43653125e-09 0.07 2.437125e-09 0.0287119 2.4375625e-09 0 3.2820625e-09 0 3.2824375e-09 0.021 3.2826875e-09 0.07 3.28290625e-09 0.111121 3.28315625e-09 0.15489 3.28340625e-09 0.195562 3.28365625e-09 0.233459 3.28390625e-09 0.26887 3.2841875e-09 0.306056 3.28475e-09 0.373242 3.2850625e-09 0.407071 3.285375e-09 0.438805 3.2860625e-09 0.502518 3.2868125e-09 0.564588 3.2876875e-09 0.63 3.28828125e-09 0.671288 3.28871875e-09 0.7)
CQ Q 0 7.2e-16

.save i(VCLK) v(Q)
.tran 1e-11 4.83772e-09 uic
.meas tran v0_q FIND v(Q) AT=7.4125e-10
.meas tran v1_q FIND v(Q) AT=1.0885e-09
.meas tran v2_q FIND v(Q) AT=1.43575e-09
.meas tran v3_q FIND v(Q) AT=1.783e-09
.meas tran v4_q FIND v(Q) AT=2.08366e-09
.meas tran v5_q FIND v(Q) AT=2.43091e-09
.meas tran v6_q FIND v(Q) AT=2.58756e-09
.meas tran v7_q FIND v(Q) AT=2.93481e-09
.meas tran v8_q FIND v(Q) AT=3.28206e-09
.meas tran v9_q FIND v(Q) AT=3.43872e-09
.meas tran v10_q FIND v(Q) AT=3.78597e-09
.meas tran v11_q FIND v(Q) AT=4.13322e-09
.meas tran v12_q FIND v(Q) AT=4.48047e-09
.meas tran v13_q FIND v(Q) AT=4.82772e-09
.meas tran q0_f INTEG i(VCLK) FROM=3.94e-10 TO=4.6725e-10
.meas tran q1_r INTEG i(VCLK) FROM=7.4125e-10 TO=8.145e-10
.meas tran q2_f INTEG i(VCLK) FROM=1.0885e-09 TO=1.16175e-09
.meas tran q3_r INTEG i(VCLK) FROM=1.43575e-09 TO=1.509e-09
.meas tran q5_f INTEG i(VCLK) FROM=2.08366e-09 TO=2.15691e-09
.meas tran q7_r INTEG i(VCLK) FROM=2.58756e-09 TO=2.66081e-09
.meas tran q8_f INTEG i(VCLK) FROM=2.93481e-09 TO=3.00806e-09
.meas tran q10_r INTEG i(VCLK) FROM=3.43872e-09 TO=3.51197e-09
.meas tran q11_f INTEG i(VCLK) FROM=3.78597e-09 TO=3.85922e-09
.meas tran q12_r INTEG i(VCLK) FROM=4.13322e-09 TO=4.20647e-09
.meas tran q13_f INTEG i(VCLK) FROM=4.48047e-09 TO=4.55372e-09
.end
