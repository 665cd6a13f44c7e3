* igra: DFFHQNx1_ASAP7_75t_R check settled start
* cell DFFHQNx1_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VCLK CLK 0 PWL(0 0 3.94e-10 0 3.94375e-10 0.021 3.94625e-10 0.07 3.9484375e-10 0.111121 3.9509375e-10 0.15489 3.9534375e-10 0.195562 3.9559375e-10 0.233459 3.9584375e-10 0.26887 3.96125e-10 0.306056 3.966875e-10 0.373242 3.97e-10 0.407071 3.973125e-10 0.438805 3.98e-10 0.502518 3.9875e-10 0.564588 3.99625e-10 0.63 4.0021875e-10 0.671288 4.0065625e-10 0.7 6.9465625e-10 0.7 6.9503125e-10 0.679 6.9528125e-10 0.63 6.955e-10 0.588879 6.9575e-10 0.54511 6.96e-10 0.504438 6.9625e-10 0.466541 6.965e-10 0.43113 6.9678125e-10 0.393944 6.9734375e-10 0.326758 6.9765625e-10 0.292929 6.9796875e-10 0.261195 6.9865625e-10 0.197482 6.9940625e-10 0.135411 7.0028125e-10 0.07 7.00875e-10 0.0287119 7.013125e-10 0)
VD D 0 PWL(0 0)
CQN QN 0 7.2e-16

.save all
.tran 1e-11 8.52312e-10 uic
.meas tran v0_qn FIND v(QN) AT=6.94656e-10
.meas tran v1_qn FIND v(QN) AT=8.51313e-10
.end
