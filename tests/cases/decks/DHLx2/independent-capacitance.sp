* igra verify: DHLx2_ASAP7_75t_R D capacitance slew=10 [every input low]
* cell DHLx2_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 621 lines, sha256 6955a48ba2352d396e625c571095630df70ba00b5f560cc81ae933fa5bec0d83

XDHLx2_ASAP7_75t_R VSS VDD CLK D Q DHLx2_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VCLK_e0 CLK_e0 0 PWL(3.59709089e-10 0.7 3.60084089e-10 0.679 3.60334089e-10 0.63 3.60552839e-10 0.588879 3.60802839e-10 0.54511 3.61052839e-10 0.504438 3.61302839e-10 0.466541 3.61552839e-10 0.43113 3.61834089e-10 0.393944 3.62396589e-10 0.326758 3.62709089e-10 0.292929 3.63021589e-10 0.261195 3.63709089e-10 0.197482 3.64459089e-10 0.135411 3.65334089e-10 0.07 3.65927839e-10 0.0287119 3.66365339e-10 0)
BCLK CLK_drv 0 V = v(CLK_e0)
Vsense_CLK CLK_drv CLK 0
VD_e0 D_e0 0 PWL(6.74404e-10 0 6.75154e-10 0.021 6.75654e-10 0.07 6.760915e-10 0.111121 6.765915e-10 0.15489 6.770915e-10 0.195562 6.775915e-10 0.233459 6.780915e-10 0.26887 6.78654e-10 0.306056 6.79779e-10 0.373242 6.80404e-10 0.407071 6.81029e-10 0.438805 6.82404e-10 0.502518 6.83904e-10 0.564588 6.85654e-10 0.63 6.868415e-10 0.671288 6.877165e-10 0.7)
VD_e1 D_e1 0 PWL(9.377165e-10 0.7 9.384665e-10 0.679 9.389665e-10 0.63 9.39404e-10 0.588879 9.39904e-10 0.54511 9.40404e-10 0.504438 9.40904e-10 0.466541 9.41404e-10 0.43113 9.419665e-10 0.393944 9.430915e-10 0.326758 9.437165e-10 0.292929 9.443415e-10 0.261195 9.457165e-10 0.197482 9.472165e-10 0.135411 9.489665e-10 0.07 9.50154e-10 0.0287119 9.51029e-10 0)
BD D_drv 0 V = min(v(D_e0), v(D_e1))
Vsense_D D_drv D 0
CQ Q 0 1.44e-15

.tran 1e-12 1.20103e-09 0 1e-12 uic
.meas tran q1 INTEG i(Vsense_D) FROM=6.73404e-10 TO=7.37717e-10
.meas tran q2 INTEG i(Vsense_D) FROM=9.36716e-10 TO=1.00103e-09
.end
