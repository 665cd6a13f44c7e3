* An RC stage for the reading of ngspice's .meas results: one delay that crosses, one that never does.
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.meas tran tr TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran never TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=2 RISE=1
.end
