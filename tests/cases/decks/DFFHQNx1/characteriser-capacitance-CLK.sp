* igra: DFFHQNx1_ASAP7_75t_R CLK capacitance
* cell DFFHQNx1_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 3.94e-10 0 3.97e-10 0.021 3.99e-10 0.07 4.0075e-10 0.111121 4.0275e-10 0.15489 4.0475e-10 0.195562 4.0675e-10 0.233459 4.0875e-10 0.26887 4.11e-10 0.306056 4.155e-10 0.373242 4.18e-10 0.407071 4.205e-10 0.438805 4.26e-10 0.502518 4.32e-10 0.564588 4.39e-10 0.63 4.4375e-10 0.671288 4.4725e-10 0.7 7.4125e-10 0.7 7.4425e-10 0.679 7.4625e-10 0.63 7.48e-10 0.588879 7.5e-10 0.54511 7.52e-10 0.504438 7.54e-10 0.466541 7.56e-10 0.43113 7.5825e-10 0.393944 7.6275e-10 0.326758 7.6525e-10 0.292929 7.6775e-10 0.261195 7.7325e-10 0.197482 7.7925e-10 0.135411 7.8625e-10 0.07 7.91e-10 0.0287119 7.945e-10 0 1.24515625e-09 0 1.24815625e-09 0.021 1.25015625e-09 0.07 1.25190625e-09 0.111121 1.25390625e-09 0.15489 1.25590625e-09 0.195562 1.25790625e-09 0.233459 1.25990625e-09 0.26887 1.26215625e-09 0.306056 1.26665625e-09 0.373242 1.26915625e-09 0.407071 1.27165625e-09 0.438805 1.27715625e-09 0.502518 1.28315625e-09 0.564588 1.29015625e-09 0.63 1.29490625e-09 0.671288 1.29840625e-09 0.7 1.59240625e-09 0.7 1.59540625e-09 0.679 1.59740625e-09 0.63 1.59915625e-09 0.588879 1.60115625e-09 0.54511 1.60315625e-09 0.504438 1.60515625e-09 0.466541 1.60715625e-09 0.43113 1.60940625e-09 0.393944 1.61390625e-09 0.326758 1.61640625e-09 0.292929 1.61890625e-09 0.261195 1.62440625e-09 0.197482 1.63040625e-09 0.135411 1.63740625e-09 0.07 1.64215625e-09 0.0287119 1.64565625e-09 0 1.93965625e-09 0 1.94265625e-09 0.021 1.94465625e-09 0.07 1.94640625e-09 0.111121 1.94840625e-09 0.15489 1.95040625e-09 0.195562 1.95240625e-09 0.233459 1.95440625e-09 0.26887 1.95665625e-09 0.306056 1.96115625e-09 0.373242 1.96365625e-09 0.407071 1.96615625e-09 0.438805 1.97165625e-09 0.502518 1.97765625e-09 0.564588 1.98465625e-09 0.63 1.98940625e-09 0.671288 1.99290625e-09 0.7 2.28690625e-09 0.7 2.28990625e-09 0.679 2.29190625e-09 0.63 2.29365625e-09 0.588879 2.29565625e-09 0.54511 2.29765625e-09 0.504438 2.29965625e-09 0.466541 2.30165625e-09 0.43113 2.30390625e-09 0.393944 2.30840625e-09 0.326758 2.31090625e-09 0.292929 2.31340625e-09 0.261195 2.31890625e-09 0.197482 2.32490625e-09 0.135411 2.33190625e-09 0.07 2.33665625e-09 0.0287119 2.34015625e-09 0 2.7908125e-09 0 2.7938125e-09 0.021 2.7958125e-09 0.07 2.7975625e-09 0.111121 2.7995625e-09 0.15489 2.8015625e-09 0.195562 2.8035625e-09 0.233459 2.8055625e-09 0.26887 2.8078125e-09 0.306056 2.8123125e-09 0.373242 2.8148125e-09 0.407071 2.8173125e-09 0.438805 2.8228125e-09 0.502518 2.8288125e-09 0.564588 2.8358125e-09 0.63 2.8405625e-09 0.671288 2.8440625e-09 0.7 3.1380625e-09 0.7 3.1410625e-09 0.679 3.1430625e-09 0.63 3.1448125e-09 0.588879 3.1468125e-09 0.54511 3.1488125e-09 0.504438 3.1508125e-09 0.466541 3.1528125e-09 0.43113 3.1550625e-09 0.393944 3.1595625e-09 0.326758 3.1620625e-09 0.292929 3.1645625e-09 0.261195 3.1700625e-09 0.197482 3.1760625e-09 0.135411 3.1830625e-09 0.07 3.1878125e-09 0.0287119 3.1913125e-09 0 3.4853125e-09 0 3.4883125e-09 0.021 3.4903125e-09 0.07 3.4920625e-09 0.111121 3.4940625e-09 0.15489 3.4960625e-09 0.195562 3.4980625e-09 0.233459 3.5000625e-09 0.26887 3.5023125e-09 0.306056 3.5068125e-09 0.373242 3.5093125e-09 0.407071 3.5118125e-09 0.438805 3.5173125e-09 0.502518 3.5233125e-09 0.564588 3.5303125e-09 0.63 3.5350625e-09 0.671288 3.5385625e-09 0.7 3.8325625e-09 0.7 3.8355625e-09 0.679 3.8375625e-09 0.63 3.8393125e-09 0.588879 3.8413125e-09 0.54511 3.8433125e-09 0.504438 3.8453125e-09 0.466541 3.8473125e-09 0.43113 3.8495625e-09 0.393944 3.8540625e-09 0.326758 3.8565625e-09 0.292929 3.8590625e-09 0.261195 3.8645625e-09 0.197482 3.8705625e-09 0.135411 3.8775625e-09 0.07 3.8823125e-09 0.0287119 3.8858125e-09 0 4.33646875e-09 0 4.33946875e-09 0.021 4.34146875e-09 0.07 4.34321875e-09 0.111121 4.34521875e-09 0.15489 4.34721875e-09 0.195562 4.34921875e-09 0.233459 4.35121875e-09 0.26887 4.35346875e-09 0.306056 4.35796875e-09 0.373242 4.36046875e-09 0.407071 4.36296875e-09 0.438805 4.36846875e-09 0.502518 4.37446875e-09 0.564588 4.38146875e-09 0.63 4.38621875e-09 0.671288 4.38971875e-09 0.7 4.68371875e-09 0.7 4.68671875e-09 0.679 4.68871875e-09 0.63 4.69046875e-09 0.588879 4.69246875e-09 0.54511 4.69446875e-09 0.504438 4.69646875e-09 0.466541 4.69846875e-09 0.43113 4.70071875e-09 0.393944 4.70521875e-09 0.326758 4.70771875e-09 0.292929 4.71021875e-09 0.261195 4.71571875e-09 0.197482 4.72171875e-09 0.135411 4.72871875e-09 0.07 4.73346875e-09 0.0287119 4.73696875e-09 0 5.187625e-09 0 5.190625e-09 0.021 5.192625e-09 0.07 5.194375e-09 0.111121 5.196375e-09 0.15489 5.198375e-09 0.195562 5.200375e-09 0.233459 5.202375e-09 0.26887 5.204625e-09 0.306056 5.209125e-09 0.373242 5.211625e-09 0.407071 5.214125e-09 0.438805 5.219625e-09 0.502518 5.225625e-09 0.564588 5.232625e-09 0.63 5.237375e-09 0.671288 5.240875e-09 0.7 5.534875e-09 0.7 5.537875e-09 0.679 5.539875e-09 0.63 5.541625e-09 0.588879 5.543625e-09 0.54511 5.545625e-09 0.504438 5.547625e-09 0.466541 5.549625e-09 0.43113 5.551875e-09 0.393944 5.556375e-09 0.326758 5.558875e-09 0.292929 5.561375e-09 0.261195 5.566875e-09 0.197482 5.572875e-09 0.135411 5.579875e-09 0.07 5.584625e-09 0.0287119 5.588125e-09 0)
VD D 0 PWL(0 0.7 1.0885e-09 0.7 1.088875e-09 0.679 1.089125e-09 0.63 1.08934375e-09 0.588879 1.08959375e-09 0.54511 1.08984375e-09 0.504438 1.09009375e-09 0.466541 1.09034375e-09 0.43113 1.090625e-09 0.393944 1.0911875e-09 0.326758 1.0915e-09 0.292929 1.0918125e-09 0.261195 1.0925e-09 0.197482 1.09325e-09 0.135411 1.094125e-09 0.07 1.09471875e-09 0.0287119 1.09515625e-09 0 2.63415625e-09 0 2.63453125e-09 0.021 2.63478125e-09 0.07 2.635e-09 0.111121 2.63525e-09 0.15489 2.6355e-09 0.195562 2.63575e-09 0.233459 2.636e-09 0.26887 2.63628125e-09 0.306056 2.63684375e-09 0.373242 2.63715625e-09 0.407071 2.63746875e-09 0.438805 2.63815625e-09 0.502518 2.63890625e-09 0.564588 2.63978125e-09 0.63 2.640375e-09 0.671288 2.6408125e-09 0.7 4.1798125e-09 0.7 4.1801875e-09 0.679 4.1804375e-09 0.63 4.18065625e-09 0.588879 4.18090625e-09 0.54511 4.18115625e-09 0.504438 4.18140625e-09 0.466541 4.18165625e-09 0.43113 4.1819375e-09 0.393944 4.1825e-09 0.326758 4.1828125e-09 0.292929 4.183125e-09 0.261195 4.1838125e-09 0.197482 4.1845625e-09 0.135411 4.1854375e-09 0.07 4.18603125e-09 0.0287119 4.18646875e-09 0 5.03096875e-09 0 5.03134375e-09 0.021 5.03159375e-09 0.07 5.0318125e-09 0.111121 5.0320625e-09 0.15489 5.0323125e-09 0.195562 5.0325625e-09 0.233459 5.0328125e-09 0.26887 5.03309375e-09 0.306056 5.03365625e-09 0.373242 5.03396875e-09 0.407071 5.03428125e-09 0.438805 5.03496875e-09 0.502518 5.03571875e-09 0.564588 5.03659375e-09 0.63 5.0371875e-09 0.671288 5.037625e-09 0.7)
CQN QN 0 7.2e-16

.save i(VCLK) v(QN)
.tran 1e-11 5.89212e-09 uic
.meas tran v0_qn FIND v(QN) AT=7.4125e-10
.meas tran v1_qn FIND v(QN) AT=1.0885e-09
.meas tran v2_qn FIND v(QN) AT=1.24516e-09
.meas tran v3_qn FIND v(QN) AT=1.59241e-09
.meas tran v4_qn FIND v(QN) AT=1.93966e-09
.meas tran v5_qn FIND v(QN) AT=2.28691e-09
.meas tran v6_qn FIND v(QN) AT=2.63416e-09
.meas tran v7_qn FIND v(QN) AT=2.79081e-09
.meas tran v8_qn FIND v(QN) AT=3.13806e-09
.meas tran v9_qn FIND v(QN) AT=3.48531e-09
.meas tran v10_qn FIND v(QN) AT=3.83256e-09
.meas tran v11_qn FIND v(QN) AT=4.17981e-09
.meas tran v12_qn FIND v(QN) AT=4.33647e-09
.meas tran v13_qn FIND v(QN) AT=4.68372e-09
.meas tran v14_qn FIND v(QN) AT=5.03097e-09
.meas tran v15_qn FIND v(QN) AT=5.18762e-09
.meas tran v16_qn FIND v(QN) AT=5.53487e-09
.meas tran v17_qn FIND v(QN) AT=5.88212e-09
.meas tran q0_r INTEG i(VCLK) FROM=3.94e-10 TO=4.6725e-10
.meas tran q1_f INTEG i(VCLK) FROM=7.4125e-10 TO=8.145e-10
.meas tran q3_r INTEG i(VCLK) FROM=1.24516e-09 TO=1.31841e-09
.meas tran q4_f INTEG i(VCLK) FROM=1.59241e-09 TO=1.66566e-09
.meas tran q5_r INTEG i(VCLK) FROM=1.93966e-09 TO=2.01291e-09
.meas tran q6_f INTEG i(VCLK) FROM=2.28691e-09 TO=2.36016e-09
.meas tran q8_r INTEG i(VCLK) FROM=2.79081e-09 TO=2.86406e-09
.meas tran q9_f INTEG i(VCLK) FROM=3.13806e-09 TO=3.21131e-09
.meas tran q10_r INTEG i(VCLK) FROM=3.48531e-09 TO=3.55856e-09
.meas tran q11_f INTEG i(VCLK) FROM=3.83256e-09 TO=3.90581e-09
.meas tran q13_r INTEG i(VCLK) FROM=4.33647e-09 TO=4.40972e-09
.meas tran q14_f INTEG i(VCLK) FROM=4.68372e-09 TO=4.75697e-09
.meas tran q16_r INTEG i(VCLK) FROM=5.18762e-09 TO=5.26087e-09
.meas tran q17_f INTEG i(VCLK) FROM=5.53487e-09 TO=5.60812e-09
.end
