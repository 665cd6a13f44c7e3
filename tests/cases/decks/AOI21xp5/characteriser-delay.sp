* igra: AOI21xp5_ASAP7_75t_R delay
* cell AOI21xp5_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 113 lines, sha256 f410b11def8dff6f0ff354564c165cf4d7078bff3925445200f311e6b73f653f

XAOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y AOI21xp5_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VA2 A2 0 PWL(0 0.7 3.94e-10 0.7 3.94375e-10 0.679 3.94625e-10 0.63 3.9484375e-10 0.588879 3.9509375e-10 0.54511 3.9534375e-10 0.504438 3.9559375e-10 0.466541 3.9584375e-10 0.43113 3.96125e-10 0.393944 3.966875e-10 0.326758 3.97e-10 0.292929 3.973125e-10 0.261195 3.98e-10 0.197482 3.9875e-10 0.135411 3.99625e-10 0.07 4.0021875e-10 0.0287119 4.0065625e-10 0 6.9465625e-10 0 6.9503125e-10 0.021 6.9528125e-10 0.07 6.955e-10 0.111121 6.9575e-10 0.15489 6.96e-10 0.195562 6.9625e-10 0.233459 6.965e-10 0.26887 6.9678125e-10 0.306056 6.9734375e-10 0.373242 6.9765625e-10 0.407071 6.9796875e-10 0.438805 6.9865625e-10 0.502518 6.9940625e-10 0.564588 7.0028125e-10 0.63 7.00875e-10 0.671288 7.013125e-10 0.7)
VA1 A1 0 PWL(0 0.7)
VB B 0 PWL(0 0)
CY Y 0 7.2e-16

.save v(A2) v(Y)
.tran 1e-11 1.00531e-09 uic
.meas tran v0_y FIND v(Y) AT=6.94656e-10
.meas tran v1_y FIND v(Y) AT=9.95312e-10
.meas tran d0 TRIG v(A2) VAL=0.35 FALL=1 TD=3.94e-10 TARG v(Y) VAL=0.35 RISE=1 TD=3.94e-10
.meas tran t0 TRIG v(Y) VAL=0.07 RISE=1 TD=3.94e-10 TARG v(Y) VAL=0.63 RISE=1 TD=3.94e-10
.meas tran pre0 FIND v(Y) AT=3.94e-10
.meas tran d1 TRIG v(A2) VAL=0.35 RISE=1 TD=6.94656e-10 TARG v(Y) VAL=0.35 FALL=1 TD=6.94656e-10
.meas tran t1 TRIG v(Y) VAL=0.63 FALL=1 TD=6.94656e-10 TARG v(Y) VAL=0.07 FALL=1 TD=6.94656e-10
.meas tran pre1 FIND v(Y) AT=6.94656e-10
.end
