* igra verify: AOI21xp5_ASAP7_75t_R A1->Y combinational fall slew=5.51 load=2.26 [A2=1 B=0]
* cell AOI21xp5_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 113 lines, sha256 f410b11def8dff6f0ff354564c165cf4d7078bff3925445200f311e6b73f653f

XAOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y AOI21xp5_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VA2_level A2_drv 0 0.7
Vsense_A2 A2_drv A2 0
VA1_e0 A1_e0 0 PWL(6.64713e-10 0 6.6512625e-10 0.021 6.6540175e-10 0.07 6.65642812e-10 0.111121 6.65918312e-10 0.15489 6.66193813e-10 0.195562 6.66469312e-10 0.233459 6.66744812e-10 0.26887 6.6705475e-10 0.306056 6.67674625e-10 0.373242 6.68019e-10 0.407071 6.68363375e-10 0.438805 6.69121e-10 0.502518 6.699475e-10 0.564588 6.7091175e-10 0.63 6.71566062e-10 0.671288 6.72048188e-10 0.7)
BA1 A1_drv 0 V = v(A1_e0)
Vsense_A1 A1_drv A1 0
VB_level B_drv 0 0.0
Vsense_B B_drv B 0
CY Y 0 2.26e-15

.tran 1e-12 1.44778e-09 0 1e-12 uic
.meas tran pre FIND v(Y) AT=6.63713e-10
.meas tran d TRIG v(A1) VAL=0.35 RISE=1 TD=6.64713e-10 TARG v(Y) VAL=0.35 FALL=1 TD=6.64713e-10
.meas tran t TRIG v(Y) VAL=0.63 FALL=1 TD=6.64713e-10 TARG v(Y) VAL=0.07 FALL=1 TD=6.64713e-10
.end
