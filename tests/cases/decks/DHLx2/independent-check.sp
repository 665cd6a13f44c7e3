* igra verify: DHLx2_ASAP7_75t_R CLK->D hold_falling fall_constraint tau=-9.980 []
* cell DHLx2_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VCLK_e0 CLK_e0 0 PWL(3.62210307e-10 0.7 3.65210307e-10 0.679 3.67210307e-10 0.63 3.68960307e-10 0.588879 3.70960307e-10 0.54511 3.72960307e-10 0.504438 3.74960307e-10 0.466541 3.76960307e-10 0.43113 3.79210307e-10 0.393944 3.83710307e-10 0.326758 3.86210307e-10 0.292929 3.88710307e-10 0.261195 3.94210307e-10 0.197482 4.00210307e-10 0.135411 4.07210307e-10 0.07 4.11960307e-10 0.0287119 4.15460307e-10 0)
BCLK CLK_drv 0 V = v(CLK_e0)
Vsense_CLK CLK_drv CLK 0
VD_e0 D_e0 0 PWL(3.62202e-10 0.7 3.63702e-10 0.679 3.64702e-10 0.63 3.65577e-10 0.588879 3.66577e-10 0.54511 3.67577e-10 0.504438 3.68577e-10 0.466541 3.69577e-10 0.43113 3.70702e-10 0.393944 3.72952e-10 0.326758 3.74202e-10 0.292929 3.75452e-10 0.261195 3.78202e-10 0.197482 3.81202e-10 0.135411 3.84702e-10 0.07 3.87077e-10 0.0287119 3.88827e-10 0)
BD D_drv 0 V = v(D_e0)
Vsense_D D_drv D 0
CQ Q 0 1.44e-15

.tran 1e-12 9.67662e-10 0 1e-12 uic
.meas tran pre FIND v(Q) AT=3.61202e-10
.meas tran fin FIND v(Q) AT=9.57662e-10
.meas tran hi MAX v(Q) FROM=3.62202e-10 TO=9.57662e-10
.meas tran lo MIN v(Q) FROM=3.62202e-10 TO=9.57662e-10
.end
