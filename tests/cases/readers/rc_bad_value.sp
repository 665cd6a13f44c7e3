* An RC stage for the reading of ngspice's .meas results: a measurement that has no value (0/0).
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n
.meas tran tr TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran bad PARAM='0/0'
.end
