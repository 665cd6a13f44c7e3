* igra: AOI21xp5_ASAP7_75t_R confirmation of the recognised behaviour
* cell AOI21xp5_ASAP7_75t_R, TT corner, 25.0 C, VDD 0.7 V, inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25.0
.options klu method=gear chgtol=1e-17 trtol=1 rshunt=1e10 minbreak=1e-15 abstol=1e-11
* subcircuits: 113 lines, sha256 f410b11def8dff6f0ff354564c165cf4d7078bff3925445200f311e6b73f653f

XAOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y AOI21xp5_ASAP7_75t_R
VVDD VDD 0 0.7
VVSS VSS 0 0
VA2 A2 0 PWL(0 0.7 2.82113125e-08 0.7 2.82116875e-08 0.679 2.82119375e-08 0.63 2.82121563e-08 0.588879 2.82124063e-08 0.54511 2.82126563e-08 0.504438 2.82129063e-08 0.466541 2.82131563e-08 0.43113 2.82134375e-08 0.393944 2.8214e-08 0.326758 2.82143125e-08 0.292929 2.8214625e-08 0.261195 2.82153125e-08 0.197482 2.82160625e-08 0.135411 2.82169375e-08 0.07 2.82175313e-08 0.0287119 2.82179688e-08 0 2.8524625e-08 0 2.8525e-08 0.021 2.852525e-08 0.07 2.85254688e-08 0.111121 2.85257188e-08 0.15489 2.85259688e-08 0.195562 2.85262188e-08 0.233459 2.85264688e-08 0.26887 2.852675e-08 0.306056 2.85273125e-08 0.373242 2.8527625e-08 0.407071 2.85279375e-08 0.438805 2.8528625e-08 0.502518 2.8529375e-08 0.564588 2.853025e-08 0.63 2.85308438e-08 0.671288 2.85312813e-08 0.7 3.78972812e-08 0.7 3.78976562e-08 0.679 3.78979062e-08 0.63 3.7898125e-08 0.588879 3.7898375e-08 0.54511 3.7898625e-08 0.504438 3.7898875e-08 0.466541 3.7899125e-08 0.43113 3.78994062e-08 0.393944 3.78999688e-08 0.326758 3.79002812e-08 0.292929 3.79005937e-08 0.261195 3.79012812e-08 0.197482 3.79020312e-08 0.135411 3.79029063e-08 0.07 3.79035e-08 0.0287119 3.79039375e-08 0 8.5073875e-08 0 8.507425e-08 0.021 8.50745e-08 0.07 8.50747187e-08 0.111121 8.50749687e-08 0.15489 8.50752187e-08 0.195562 8.50754687e-08 0.233459 8.50757187e-08 0.26887 8.5076e-08 0.306056 8.50765625e-08 0.373242 8.5076875e-08 0.407071 8.50771875e-08 0.438805 8.5077875e-08 0.502518 8.5078625e-08 0.564588 8.50795e-08 0.63 8.50800938e-08 0.671288 8.50805312e-08 0.7)
VA1 A1 0 PWL(0 0 9.466e-09 0 9.466375e-09 0.021 9.466625e-09 0.07 9.46684375e-09 0.111121 9.46709375e-09 0.15489 9.46734375e-09 0.195562 9.46759375e-09 0.233459 9.46784375e-09 0.26887 9.468125e-09 0.306056 9.4686875e-09 0.373242 9.469e-09 0.407071 9.4693125e-09 0.438805 9.47e-09 0.502518 9.47075e-09 0.564588 9.471625e-09 0.63 9.47221875e-09 0.671288 9.47265625e-09 0.7 1.88386563e-08 0.7 1.88390313e-08 0.679 1.88392813e-08 0.63 1.88395e-08 0.588879 1.883975e-08 0.54511 1.884e-08 0.504438 1.884025e-08 0.466541 1.88405e-08 0.43113 1.88407813e-08 0.393944 1.88413438e-08 0.326758 1.88416563e-08 0.292929 1.88419688e-08 0.261195 1.88426563e-08 0.197482 1.88434063e-08 0.135411 1.88442813e-08 0.07 1.8844875e-08 0.0287119 1.88453125e-08 0 2.83679688e-08 0 2.83683438e-08 0.021 2.83685938e-08 0.07 2.83688125e-08 0.111121 2.83690625e-08 0.15489 2.83693125e-08 0.195562 2.83695625e-08 0.233459 2.83698125e-08 0.26887 2.83700938e-08 0.306056 2.83706563e-08 0.373242 2.83709688e-08 0.407071 2.83712813e-08 0.438805 2.83719688e-08 0.502518 2.83727188e-08 0.564588 2.83735938e-08 0.63 2.83741875e-08 0.671288 2.8374625e-08 0.7 4.72699375e-08 0.7 4.72703125e-08 0.679 4.72705625e-08 0.63 4.72707812e-08 0.588879 4.72710312e-08 0.54511 4.72712812e-08 0.504438 4.72715312e-08 0.466541 4.72717812e-08 0.43113 4.72720625e-08 0.393944 4.7272625e-08 0.326758 4.72729375e-08 0.292929 4.727325e-08 0.261195 4.72739375e-08 0.197482 4.72746875e-08 0.135411 4.72755625e-08 0.07 4.72761562e-08 0.0287119 4.72765937e-08 0 6.61719062e-08 0 6.61722812e-08 0.021 6.61725312e-08 0.07 6.617275e-08 0.111121 6.6173e-08 0.15489 6.617325e-08 0.195562 6.61735e-08 0.233459 6.617375e-08 0.26887 6.61740313e-08 0.306056 6.61745937e-08 0.373242 6.61749062e-08 0.407071 6.61752187e-08 0.438805 6.61759063e-08 0.502518 6.61766562e-08 0.564588 6.61775312e-08 0.63 6.6178125e-08 0.671288 6.61785625e-08 0.7 9.44465312e-08 0.7 9.44469062e-08 0.679 9.44471562e-08 0.63 9.4447375e-08 0.588879 9.4447625e-08 0.54511 9.4447875e-08 0.504438 9.4448125e-08 0.466541 9.4448375e-08 0.43113 9.44486562e-08 0.393944 9.44492187e-08 0.326758 9.44495312e-08 0.292929 9.44498437e-08 0.261195 9.44505312e-08 0.197482 9.44512812e-08 0.135411 9.44521562e-08 0.07 9.445275e-08 0.0287119 9.44531875e-08 0)
VB B 0 PWL(0 0 4.74265938e-08 0 4.74269687e-08 0.021 4.74272187e-08 0.07 4.74274375e-08 0.111121 4.74276875e-08 0.15489 4.74279375e-08 0.195562 4.74281875e-08 0.233459 4.74284375e-08 0.26887 4.74287187e-08 0.306056 4.74292813e-08 0.373242 4.74295937e-08 0.407071 4.74299062e-08 0.438805 4.74305937e-08 0.502518 4.74313437e-08 0.564588 4.74322188e-08 0.63 4.74328125e-08 0.671288 4.743325e-08 0.7 5.679925e-08 0.7 5.6799625e-08 0.679 5.6799875e-08 0.63 5.68000937e-08 0.588879 5.68003437e-08 0.54511 5.68005937e-08 0.504438 5.68008437e-08 0.466541 5.68010937e-08 0.43113 5.6801375e-08 0.393944 5.68019375e-08 0.326758 5.680225e-08 0.292929 5.68025625e-08 0.261195 5.680325e-08 0.197482 5.6804e-08 0.135411 5.6804875e-08 0.07 5.68054687e-08 0.0287119 5.68059062e-08 0 6.63285625e-08 0 6.63289375e-08 0.021 6.63291875e-08 0.07 6.63294063e-08 0.111121 6.63296562e-08 0.15489 6.63299063e-08 0.195562 6.63301562e-08 0.233459 6.63304063e-08 0.26887 6.63306875e-08 0.306056 6.633125e-08 0.373242 6.63315625e-08 0.407071 6.6331875e-08 0.438805 6.63325625e-08 0.502518 6.63333125e-08 0.564588 6.63341875e-08 0.63 6.63347813e-08 0.671288 6.63352188e-08 0.7 7.57012187e-08 0.7 7.57015937e-08 0.679 7.57018438e-08 0.63 7.57020625e-08 0.588879 7.57023125e-08 0.54511 7.57025625e-08 0.504438 7.57028125e-08 0.466541 7.57030625e-08 0.43113 7.57033438e-08 0.393944 7.57039062e-08 0.326758 7.57042188e-08 0.292929 7.57045312e-08 0.261195 7.57052188e-08 0.197482 7.57059687e-08 0.135411 7.57068437e-08 0.07 7.57074375e-08 0.0287119 7.5707875e-08 0 1.03819187e-07 0 1.03819562e-07 0.021 1.03819812e-07 0.07 1.03820031e-07 0.111121 1.03820281e-07 0.15489 1.03820531e-07 0.195562 1.03820781e-07 0.233459 1.03821031e-07 0.26887 1.03821312e-07 0.306056 1.03821875e-07 0.373242 1.03822187e-07 0.407071 1.038225e-07 0.438805 1.03823187e-07 0.502518 1.03823937e-07 0.564588 1.03824812e-07 0.63 1.03825406e-07 0.671288 1.03825844e-07 0.7 1.13191844e-07 0.7 1.13192219e-07 0.679 1.13192469e-07 0.63 1.13192687e-07 0.588879 1.13192937e-07 0.54511 1.13193187e-07 0.504438 1.13193437e-07 0.466541 1.13193687e-07 0.43113 1.13193969e-07 0.393944 1.13194531e-07 0.326758 1.13194844e-07 0.292929 1.13195156e-07 0.261195 1.13195844e-07 0.197482 1.13196594e-07 0.135411 1.13197469e-07 0.07 1.13198062e-07 0.0287119 1.131985e-07 0)
CY Y 0 4.608e-14

.save v(A1) v(A2) v(B) v(Y)
.tran 1e-11 1.22575e-07 uic
.meas tran v0_y FIND v(Y) AT=1.88387e-08
.meas tran v1_y FIND v(Y) AT=2.82113e-08
.meas tran v2_y FIND v(Y) AT=2.8368e-08
.meas tran v3_y FIND v(Y) AT=2.85246e-08
.meas tran v4_y FIND v(Y) AT=3.78973e-08
.meas tran v5_y FIND v(Y) AT=4.72699e-08
.meas tran v6_y FIND v(Y) AT=4.74266e-08
.meas tran v7_y FIND v(Y) AT=5.67992e-08
.meas tran v8_y FIND v(Y) AT=6.61719e-08
.meas tran v9_y FIND v(Y) AT=6.63286e-08
.meas tran v10_y FIND v(Y) AT=7.57012e-08
.meas tran v11_y FIND v(Y) AT=8.50739e-08
.meas tran v12_y FIND v(Y) AT=9.44465e-08
.meas tran v13_y FIND v(Y) AT=1.03819e-07
.meas tran v14_y FIND v(Y) AT=1.13192e-07
.meas tran v15_y FIND v(Y) AT=1.22564e-07
.meas tran d0 TRIG v(A1) VAL=0.35 RISE=1 TD=9.466e-09 TARG v(Y) VAL=0.35 FALL=1 TD=9.466e-09
.meas tran t0 TRIG v(Y) VAL=0.63 FALL=1 TD=9.466e-09 TARG v(Y) VAL=0.07 FALL=1 TD=9.466e-09
.meas tran pre0 FIND v(Y) AT=9.466e-09
.meas tran d1 TRIG v(A1) VAL=0.35 FALL=1 TD=1.88387e-08 TARG v(Y) VAL=0.35 RISE=1 TD=1.88387e-08
.meas tran t1 TRIG v(Y) VAL=0.07 RISE=1 TD=1.88387e-08 TARG v(Y) VAL=0.63 RISE=1 TD=1.88387e-08
.meas tran pre1 FIND v(Y) AT=1.88387e-08
.meas tran d4 TRIG v(A2) VAL=0.35 RISE=1 TD=2.85246e-08 TARG v(Y) VAL=0.35 FALL=1 TD=2.85246e-08
.meas tran t4 TRIG v(Y) VAL=0.63 FALL=1 TD=2.85246e-08 TARG v(Y) VAL=0.07 FALL=1 TD=2.85246e-08
.meas tran pre4 FIND v(Y) AT=2.85246e-08
.meas tran d5 TRIG v(A2) VAL=0.35 FALL=1 TD=3.78973e-08 TARG v(Y) VAL=0.35 RISE=1 TD=3.78973e-08
.meas tran t5 TRIG v(Y) VAL=0.07 RISE=1 TD=3.78973e-08 TARG v(Y) VAL=0.63 RISE=1 TD=3.78973e-08
.meas tran pre5 FIND v(Y) AT=3.78973e-08
.meas tran d7 TRIG v(B) VAL=0.35 RISE=1 TD=4.74266e-08 TARG v(Y) VAL=0.35 FALL=1 TD=4.74266e-08
.meas tran t7 TRIG v(Y) VAL=0.63 FALL=1 TD=4.74266e-08 TARG v(Y) VAL=0.07 FALL=1 TD=4.74266e-08
.meas tran pre7 FIND v(Y) AT=4.74266e-08
.meas tran d8 TRIG v(B) VAL=0.35 FALL=1 TD=5.67992e-08 TARG v(Y) VAL=0.35 RISE=1 TD=5.67992e-08
.meas tran t8 TRIG v(Y) VAL=0.07 RISE=1 TD=5.67992e-08 TARG v(Y) VAL=0.63 RISE=1 TD=5.67992e-08
.meas tran pre8 FIND v(Y) AT=5.67992e-08
.meas tran d10 TRIG v(B) VAL=0.35 RISE=1 TD=6.63286e-08 TARG v(Y) VAL=0.35 FALL=1 TD=6.63286e-08
.meas tran t10 TRIG v(Y) VAL=0.63 FALL=1 TD=6.63286e-08 TARG v(Y) VAL=0.07 FALL=1 TD=6.63286e-08
.meas tran pre10 FIND v(Y) AT=6.63286e-08
.meas tran d11 TRIG v(B) VAL=0.35 FALL=1 TD=7.57012e-08 TARG v(Y) VAL=0.35 RISE=1 TD=7.57012e-08
.meas tran t11 TRIG v(Y) VAL=0.07 RISE=1 TD=7.57012e-08 TARG v(Y) VAL=0.63 RISE=1 TD=7.57012e-08
.meas tran pre11 FIND v(Y) AT=7.57012e-08
.meas tran d14 TRIG v(B) VAL=0.35 RISE=1 TD=1.03819e-07 TARG v(Y) VAL=0.35 FALL=1 TD=1.03819e-07
.meas tran t14 TRIG v(Y) VAL=0.63 FALL=1 TD=1.03819e-07 TARG v(Y) VAL=0.07 FALL=1 TD=1.03819e-07
.meas tran pre14 FIND v(Y) AT=1.03819e-07
.meas tran d15 TRIG v(B) VAL=0.35 FALL=1 TD=1.13192e-07 TARG v(Y) VAL=0.35 RISE=1 TD=1.13192e-07
.meas tran t15 TRIG v(Y) VAL=0.07 RISE=1 TD=1.13192e-07 TARG v(Y) VAL=0.63 RISE=1 TD=1.13192e-07
.meas tran pre15 FIND v(Y) AT=1.13192e-07
.end
