* igra verify: DFFHQNx1_ASAP7_75t_R CLK->QN rising_edge fall slew=122 load=1.21 [D=1]
* cell DFFHQNx1_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VCLK_e0 CLK_e0 0 PWL(3.77333189e-10 0 3.77708189e-10 0.021 3.77958189e-10 0.07 3.78176939e-10 0.111121 3.78426939e-10 0.15489 3.78676939e-10 0.195562 3.78926939e-10 0.233459 3.79176939e-10 0.26887 3.79458189e-10 0.306056 3.80020689e-10 0.373242 3.80333189e-10 0.407071 3.80645689e-10 0.438805 3.81333189e-10 0.502518 3.82083189e-10 0.564588 3.82958189e-10 0.63 3.83551939e-10 0.671288 3.83989439e-10 0.7)
VCLK_e1 CLK_e1 0 PWL(7.07159289e-10 0.7 7.07534289e-10 0.679 7.07784289e-10 0.63 7.08003039e-10 0.588879 7.08253039e-10 0.54511 7.08503039e-10 0.504438 7.08753039e-10 0.466541 7.09003039e-10 0.43113 7.09284289e-10 0.393944 7.09846789e-10 0.326758 7.10159289e-10 0.292929 7.10471789e-10 0.261195 7.11159289e-10 0.197482 7.11909289e-10 0.135411 7.12784289e-10 0.07 7.13378039e-10 0.0287119 7.13815539e-10 0)
VCLK_e2 CLK_e2 0 PWL(1.3693044e-09 0 1.3784544e-09 0.021 1.3845544e-09 0.07 1.3898919e-09 0.111121 1.3959919e-09 0.15489 1.4020919e-09 0.195562 1.4081919e-09 0.233459 1.4142919e-09 0.26887 1.4211544e-09 0.306056 1.4348794e-09 0.373242 1.4425044e-09 0.407071 1.4501294e-09 0.438805 1.4669044e-09 0.502518 1.4852044e-09 0.564588 1.5065544e-09 0.63 1.5210419e-09 0.671288 1.5317169e-09 0.7)
BCLK CLK_drv 0 V = max(min(v(CLK_e0), v(CLK_e1)), v(CLK_e2))
Vsense_CLK CLK_drv CLK 0
VD_e0 D_e0 0 PWL(1.03698539e-09 0 1.03736039e-09 0.021 1.03761039e-09 0.07 1.03782914e-09 0.111121 1.03807914e-09 0.15489 1.03832914e-09 0.195562 1.03857914e-09 0.233459 1.03882914e-09 0.26887 1.03911039e-09 0.306056 1.03967289e-09 0.373242 1.03998539e-09 0.407071 1.04029789e-09 0.438805 1.04098539e-09 0.502518 1.04173539e-09 0.564588 1.04261039e-09 0.63 1.04320414e-09 0.671288 1.04364164e-09 0.7)
BD D_drv 0 V = v(D_e0)
Vsense_D D_drv D 0
CQN QN 0 1.21e-15

.tran 1e-12 2.25554e-09 0 1e-12 uic
.meas tran pre FIND v(QN) AT=1.3683e-09
.meas tran d TRIG v(CLK) VAL=0.35 RISE=1 TD=1.3693e-09 TARG v(QN) VAL=0.35 FALL=1 TD=1.3693e-09
.meas tran t TRIG v(QN) VAL=0.63 FALL=1 TD=1.3693e-09 TARG v(QN) VAL=0.07 FALL=1 TD=1.3693e-09
.end
