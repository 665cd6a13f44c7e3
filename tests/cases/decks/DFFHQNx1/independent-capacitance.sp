* igra verify: DFFHQNx1_ASAP7_75t_R D capacitance slew=10 [every input low]
* cell DFFHQNx1_ASAP7_75t_R, 25.0 C, VDD 0.7 V
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options method=gear reltol=1e-4 trtol=1 abstol=1e-11 rshunt=1e10
* subcircuits: 857 lines, sha256 8049301f781ec098af09def171920f37fe2cfebee3247908a3c0d95c50a3cf4b

XDFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
VVSS VSS 0 0.0
VVDD VDD 0 0.7
VCLK_e0 CLK_e0 0 PWL(3.57713789e-10 0 3.58088789e-10 0.021 3.58338789e-10 0.07 3.58557539e-10 0.111121 3.58807539e-10 0.15489 3.59057539e-10 0.195562 3.59307539e-10 0.233459 3.59557539e-10 0.26887 3.59838789e-10 0.306056 3.60401289e-10 0.373242 3.60713789e-10 0.407071 3.61026289e-10 0.438805 3.61713789e-10 0.502518 3.62463789e-10 0.564588 3.63338789e-10 0.63 3.63932539e-10 0.671288 3.64370039e-10 0.7)
VCLK_e1 CLK_e1 0 PWL(6.67920489e-10 0.7 6.68295489e-10 0.679 6.68545489e-10 0.63 6.68764239e-10 0.588879 6.69014239e-10 0.54511 6.69264239e-10 0.504438 6.69514239e-10 0.466541 6.69764239e-10 0.43113 6.70045489e-10 0.393944 6.70607989e-10 0.326758 6.70920489e-10 0.292929 6.71232989e-10 0.261195 6.71920489e-10 0.197482 6.72670489e-10 0.135411 6.73545489e-10 0.07 6.74139239e-10 0.0287119 6.74576739e-10 0)
BCLK CLK_drv 0 V = min(v(CLK_e0), v(CLK_e1))
Vsense_CLK CLK_drv CLK 0
VD_e0 D_e0 0 PWL(9.78127189e-10 0.7 9.78502189e-10 0.679 9.78752189e-10 0.63 9.78970939e-10 0.588879 9.79220939e-10 0.54511 9.79470939e-10 0.504438 9.79720939e-10 0.466541 9.79970939e-10 0.43113 9.80252189e-10 0.393944 9.80814689e-10 0.326758 9.81127189e-10 0.292929 9.81439689e-10 0.261195 9.82127189e-10 0.197482 9.82877189e-10 0.135411 9.83752189e-10 0.07 9.84345939e-10 0.0287119 9.84783439e-10 0)
VD_e1 D_e1 0 PWL(1.2908268e-09 0 1.2915768e-09 0.021 1.2920768e-09 0.07 1.2925143e-09 0.111121 1.2930143e-09 0.15489 1.2935143e-09 0.195562 1.2940143e-09 0.233459 1.2945143e-09 0.26887 1.2950768e-09 0.306056 1.2962018e-09 0.373242 1.2968268e-09 0.407071 1.2974518e-09 0.438805 1.2988268e-09 0.502518 1.3003268e-09 0.564588 1.3020768e-09 0.63 1.3032643e-09 0.671288 1.3041393e-09 0.7)
VD_e2 D_e2 0 PWL(1.5541393e-09 0.7 1.5548893e-09 0.679 1.5553893e-09 0.63 1.5558268e-09 0.588879 1.5563268e-09 0.54511 1.5568268e-09 0.504438 1.5573268e-09 0.466541 1.5578268e-09 0.43113 1.5583893e-09 0.393944 1.5595143e-09 0.326758 1.5601393e-09 0.292929 1.5607643e-09 0.261195 1.5621393e-09 0.197482 1.5636393e-09 0.135411 1.5653893e-09 0.07 1.5665768e-09 0.0287119 1.5674518e-09 0)
BD D_drv 0 V = min(max(v(D_e0), v(D_e1)), v(D_e2))
Vsense_D D_drv D 0
CQN QN 0 7.2e-16

.tran 1e-12 1.81745e-09 0 1e-12 uic
.meas tran q1 INTEG i(Vsense_D) FROM=1.28983e-09 TO=1.35414e-09
.meas tran q2 INTEG i(Vsense_D) FROM=1.55314e-09 TO=1.61745e-09
.end
