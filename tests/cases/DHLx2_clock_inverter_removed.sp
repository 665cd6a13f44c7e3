* Written by tests/cases/make_faults.py from asap7sc7p5t_28_R.sp (ASAP7, BSD 3-Clause licence): the inverter CLK->N_4_1 removed and its output joined to CLK
.subckt PM_DHLx2_ASAP7_75t_R%CLK vss 18 9 15 3 1 6 5 7 8 4
c1 1 vss 3.92574e-18
c2 3 vss 6.87989e-17
c3 4 vss 2.05295e-18
c4 5 vss 1.89343e-18
c5 6 vss 1.05845e-18
c6 7 vss 4.41067e-18
c7 8 vss 4.29314e-18
r1 8 24 1.35805
r2 7 22 4.50612
r3 23 24 0.502848
r4 5 20 1.35805
r5 5 23 0.502848
r6 21 22 0.502848
r7 4 17 0.483592
r8 4 21 0.502848
r9 18 19 0.874462
r10 18 17 0.291487
r11 6 19 2.85657
r12 6 20 3.14806
r13 1 12 10.4265
r14 1 6 19.3796
r15 15 14 14.6259
r16 13 14 7.31297
r17 12 13 5.79936
r18 11 12 5.79936
r19 10 11 7.31297
r20 9 10 14.6259
r21 9 3 10.0341
.ends
.subckt PM_DHLx2_ASAP7_75t_R%D vss 16 6 12 5 1 3 4
c1 1 vss 5.11743e-18
c2 3 vss 9.1919e-17
c3 4 vss 5.68866e-18
c4 5 vss 9.01917e-18
r1 4 5 8.03069
r2 17 18 3.14806
r3 16 17 1.16595
r4 16 15 1.28254
r5 5 15 8.27824
r6 1 9 10.1312
r7 1 18 19.3796
r8 12 11 14.6259
r9 10 11 2.7211
r10 9 10 5.79936
r11 8 9 5.79936
r12 7 8 2.7211
r13 6 7 14.6259
r14 6 3 14.6259
.ends
.subckt PM_DHLx2_ASAP7_75t_R%Q vss 23 16 17 33 34 7 1 8 2 13
c1 1 vss 8.73501e-18
c2 2 vss 8.98104e-18
c3 7 vss 4.43112e-18
c4 8 vss 4.51096e-18
c5 9 vss 2.41029e-18
c6 10 vss 2.40947e-18
c7 11 vss 7.3568e-18
c8 12 vss 7.35895e-18
c9 13 vss 6.60294e-18
r1 34 32 0.0308642
r2 2 32 0.179012
r3 8 2 0.179012
r4 33 8 0.0308642
r5 2 28 19.3796
r6 28 29 3.14806
r7 26 29 3.14806
r8 11 26 6.7625
r9 10 25 6.16274
r10 10 11 5.11339
r11 24 25 11.6012
r12 23 24 6.00464
r13 23 22 3.08976
r14 13 22 7.17059
r15 9 21 5.11339
r16 9 13 4.64701
r17 20 21 6.7625
r18 19 20 3.14806
r19 18 19 3.14806
r20 12 18 2.68168
r21 1 18 19.3796
r22 17 15 0.0308642
r23 1 15 0.179012
r24 7 1 0.179012
r25 16 7 0.0308642
.ends
.subckt PM_DHLx2_ASAP7_75t_R%10 vss 7 9 4 5 1
c1 1 vss 8.21076e-18
c2 4 vss 2.85659e-18
c3 5 vss 1.75747e-18
r1 9 8 0.0308642
r2 5 8 0.154321
r3 4 1 0.154321
r4 7 4 0.0308642
r5 1 5 1e-05
.ends
.subckt PM_DHLx2_ASAP7_75t_R%4 vss 38 44 93 104 108 110 20 22 7 6 23 18 17 30 1 28 25 33 27 29 14 24 2 15 31 3 16 8 32
c1 1 vss 3.40263e-18
c2 2 vss 3.58858e-19
c3 3 vss 1.22766e-19
c4 6 vss 7.9701e-18
c5 7 vss 7.87985e-18
c6 8 vss 9.3538e-18
c7 14 vss 6.86485e-17
c8 15 vss 7.81574e-18
c9 16 vss 6.37453e-18
c10 17 vss 3.11842e-17
c11 18 vss 3.11241e-17
c12 19 vss 3.64731e-18
c13 20 vss 2.58345e-18
c14 21 vss 3.51811e-18
c15 22 vss 1.23887e-18
c16 23 vss 6.01659e-19
c17 24 vss 1.26242e-18
c18 25 vss 8.93543e-18
c19 26 vss 2.00221e-18
c20 27 vss 4.68488e-18
c21 28 vss 3.83151e-18
c22 29 vss 7.85041e-19
c23 30 vss 5.00062e-19
c24 31 vss 1.13889e-18
c25 32 vss 1.78878e-18
c26 33 vss 2.33248e-17
r1 110 109 0.0462963
r2 18 109 0.231482
r3 108 107 0.0462963
r4 17 107 0.231482
r5 7 101 19.3796
r6 6 98 19.3796
r7 104 105 23.4695
r8 16 105 23.8777
r9 100 101 2.09871
r10 28 100 2.3319
r11 97 98 2.09871
r12 27 97 2.3319
r13 3 86 5.67512
r14 3 16 7.56983
r15 93 92 16.6668
r16 91 92 6.81977
r17 15 91 21.1056
r18 21 26 3.59766
r19 21 28 2.5483
r20 19 81 4.64701
r21 19 27 2.5483
r22 85 86 11.0623
r23 8 83 7.07284
r24 8 85 9.72516
r25 82 91 10.1312
r26 2 82 6.49795
r27 2 15 17.4723
r28 80 81 8.39483
r29 79 80 8.39483
r30 25 79 7.34548
r31 77 83 19.3796
r32 32 77 3.96423
r33 75 76 5.36336
r34 75 82 19.3796
r35 31 73 2.09871
r36 31 76 4.31401
r37 24 62 39.0693
r38 24 73 1.96775
r39 68 69 1.90199
r40 20 68 0.9184
r41 20 25 3.9134
r42 20 26 3.9134
r43 66 77 19.5347
r44 65 66 8.39483
r45 64 65 10.4935
r46 63 64 10.4935
r47 62 63 8.39483
r48 62 73 39.0693
r49 61 62 15.2739
r50 60 61 19.9377
r51 59 60 8.86121
r52 58 59 15.0407
r53 57 58 15.0407
r54 57 69 19.5347
r55 33 57 2.68168
r56 55 56 3.14806
r57 55 59 19.5347
r58 22 53 4.06646
r59 22 56 1.96775
r60 30 53 4.19742
r61 23 52 2.6649
r62 23 30 1.49895
r63 51 52 3.73104
r64 50 51 2.09871
r65 29 50 1.16595
r66 48 51 19.3796
r67 46 48 4.98695
r68 1 46 2.6116
r69 1 41 6.27904
r70 44 43 14.6259
r71 42 43 7.31297
r72 41 42 5.79936
r73 41 46 4.18976
r74 40 41 5.79936
r75 39 40 7.31297
r76 38 39 14.6259
r77 38 14 10.0341
r78 7 18 1e-05
r79 6 17 1e-05
.ends
.subckt PM_DHLx2_ASAP7_75t_R%6 vss 21 25 50 52 3 15 14 11 10 4 9 18 17 16 1 12
c1 1 vss 3.88197e-19
c2 3 vss 7.59163e-18
c3 4 vss 7.41103e-18
c4 9 vss 7.38993e-18
c5 10 vss 3.21945e-17
c6 11 vss 3.19487e-17
c7 12 vss 3.07547e-18
c8 13 vss 3.02226e-18
c9 14 vss 9.38104e-18
c10 15 vss 8.43485e-18
c11 16 vss 7.21796e-18
c12 17 vss 9.53578e-19
c13 18 vss 6.52146e-18
r1 11 4 0.231482
r2 52 11 0.0462963
r3 10 3 0.231482
r4 50 10 0.0462963
r5 4 47 19.3796
r6 3 44 19.3796
r7 47 48 5.24677
r8 15 48 7.34548
r9 44 45 5.24677
r10 14 45 7.34548
r11 13 41 3.70931
r12 13 15 4.75866
r13 12 39 4.64701
r14 12 14 4.64701
r15 40 41 5.24677
r16 38 39 8.39483
r17 37 38 5.24677
r18 36 40 4.19742
r19 35 36 4.19742
r20 16 35 4.19742
r21 16 37 3.14806
r22 33 34 18.8884
r23 32 33 18.8884
r24 32 35 19.5347
r25 18 32 2.68168
r26 30 34 19.5347
r27 29 30 2.2153
r28 28 29 2.2153
r29 17 28 4.31401
r30 1 23 9.2451
r31 1 28 19.3796
r32 25 24 16.6668
r33 23 24 16.0035
r34 22 23 6.47963
r35 21 22 16.3266
r36 21 9 14.6259
.ends
.subckt PM_DHLx2_ASAP7_75t_R%7 vss 18 22 42 48 9 13 4 17 3 16 12 1 11 10 15
c1 1 vss 2.66937e-18
c2 3 vss 6.28804e-18
c3 4 vss 6.12835e-18
c4 9 vss 4.07258e-17
c5 10 vss 1.90049e-17
c6 11 vss 1.87361e-17
c7 12 vss 2.91575e-18
c8 13 vss 6.42515e-18
c9 14 vss 3.17675e-18
c10 15 vss 1.34862e-18
c11 16 vss 8.23601e-18
c12 17 vss 7.1533e-18
r1 11 4 0.462963
r2 48 11 0.0925926
r3 4 44 19.3796
r4 44 45 3.14806
r5 13 40 1.96775
r6 13 45 1.96775
r7 10 3 0.462963
r8 42 10 0.0925926
r9 39 40 2.09871
r10 38 39 5.71315
r11 37 38 5.01358
r12 36 37 3.26466
r13 35 36 5.01358
r14 34 35 5.01358
r15 33 34 3.61444
r16 32 33 4.89699
r17 17 31 1.50855
r18 17 32 5.24677
r19 3 29 19.3796
r20 14 30 1.50855
r21 14 31 0.9184
r22 29 30 3.14806
r23 28 29 2.56509
r24 16 28 7.34548
r25 12 15 3.71425
r26 12 16 7.32869
r27 15 26 5.36336
r28 1 20 6.54019
r29 1 26 19.3796
r30 22 21 25.5104
r31 20 21 24.8471
r32 19 20 6.81977
r33 18 19 7.48304
r34 18 9 5.44221
.ends
.subckt PM_DHLx2_ASAP7_75t_R%8 vss 34 40 81 84 88 92 96 100 103 106 16 18 7 19 25 22 17 1 26 27 8 30 23 13 24 21 2 28 20 29 3 15 14
c1 1 vss 1.17539e-18
c2 2 vss 4.6993e-18
c3 3 vss 4.43426e-18
c4 7 vss 5.84343e-18
c5 8 vss 4.79e-18
c6 13 vss 5.06371e-17
c7 14 vss 8.43297e-17
c8 15 vss 8.38842e-17
c9 16 vss 3.0341e-18
c10 17 vss 1.62134e-18
c11 18 vss 3.19779e-18
c12 19 vss 1.6851e-18
c13 20 vss 2.70059e-18
c14 21 vss 4.36827e-20
c15 22 vss 2.74848e-18
c16 23 vss 7.44089e-18
c17 24 vss 4.04649e-18
c18 25 vss 1.28134e-18
c19 26 vss 6.79514e-19
c20 27 vss 1.00245e-18
c21 28 vss 3.29408e-18
c22 29 vss 2.65174e-18
c23 30 vss 1.15523e-17
r1 19 7 0.231482
r2 106 105 0.0925926
r3 104 105 0.166667
r4 7 104 0.444445
r5 18 7 0.462963
r6 103 18 0.0925926
r7 100 99 14.6259
r8 98 99 2.55104
r9 96 97 14.6259
r10 94 97 2.89117
r11 15 94 5.96942
r12 15 98 5.62929
r13 92 91 14.6259
r14 90 91 2.55104
r15 88 89 14.6259
r16 86 89 2.89117
r17 14 86 5.96942
r18 14 90 5.62929
r19 17 72 0.231482
r20 84 83 0.0925926
r21 82 83 0.166667
r22 72 82 0.444445
r23 16 72 0.462963
r24 81 16 0.0925926
r25 7 71 19.3796
r26 3 65 19.3796
r27 3 15 6.54019
r28 2 63 19.3796
r29 2 14 6.54019
r30 8 24 19.3796
r31 8 72 23.8708
r32 68 69 1.98211
r33 68 71 2.09871
r34 67 69 3.14806
r35 23 67 6.29612
r36 29 65 8.39483
r37 28 63 8.39483
r38 22 56 2.5483
r39 22 23 4.64701
r40 61 65 19.5347
r41 60 61 6.29612
r42 59 60 6.29612
r43 59 63 19.5347
r44 58 59 24.6015
r45 57 58 29.3819
r46 30 57 8.97781
r47 30 51 19.5347
r48 20 50 6.39593
r49 20 24 4.64701
r50 55 56 4.19742
r51 54 55 4.19742
r52 53 54 2.91487
r53 52 53 1.04935
r54 51 52 2.3319
r55 26 51 2.68168
r56 49 50 7.11229
r57 25 49 2.91487
r58 21 47 5.11582
r59 21 25 2.66732
r60 21 26 1.50137
r61 46 47 6.29612
r62 27 44 6.29612
r63 27 46 6.29612
r64 43 44 19.3796
r65 1 37 4.51932
r66 1 42 1.77217
r67 1 43 5.31651
r68 40 39 14.6259
r69 38 39 12.7552
r70 37 38 6.6497
r71 37 42 5.11004
r72 36 37 4.94901
r73 35 36 11.0545
r74 34 35 14.6259
r75 34 13 5.44221
.ends
.subckt PM_DHLx2_ASAP7_75t_R%11 vss 7 12 4 1 5
c1 1 vss 6.2588e-18
c2 4 vss 1.7618e-18
c3 5 vss 2.15171e-18
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 9.64198
r4 8 9 7.05511
r5 1 8 8.7013
r6 4 1 0.462963
r7 7 4 0.0925926
.ends
.subckt PM_DHLx2_ASAP7_75t_R%13 vss 2 3 1
c1 1 vss 7.6382e-19
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_DHLx2_ASAP7_75t_R%12 vss 2 3 1
c1 1 vss 5.62229e-19
r1 2 1 0.62963
r2 3 1 0.62963
.ends
.subckt DHLx2_ASAP7_75t_R VSS VDD CLK D Q
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M5 VSS N_M5_g N_M5_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M6 N_M6_d N_M6_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M7 N_M7_d N_M7_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M8 N_M8_d N_M8_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M10 N_M10_d N_M10_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M11 N_M11_d N_M11_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M12 N_M12_d N_M12_g N_M12_s VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M13 N_M13_d N_M13_g N_M13_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M14 VDD N_M14_g N_M14_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M15 N_M15_d N_M15_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M16 N_M16_d N_M16_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M17 N_M17_d N_M17_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_DHLx2_ASAP7_75t_R%CLK vss CLK N_M0_g N_M9_g N_CLK_3 N_CLK_1 N_CLK_6 N_CLK_5 N_CLK_7 N_CLK_8 N_CLK_4 PM_DHLx2_ASAP7_75t_R%CLK
x_PM_DHLx2_ASAP7_75t_R%D vss D N_M2_g N_M11_g N_D_5 N_D_1 N_D_3 N_D_4 PM_DHLx2_ASAP7_75t_R%D
cc_1 N_D_5 N_4_23 9.51963e-20
cc_2 N_D_5 N_4_30 9.57057e-20
cc_3 N_D_5 N_4_24 6.06855e-19
cc_4 N_D_5 N_4_2 8.33146e-19
cc_5 N_D_5 N_4_33 8.66247e-19
cc_6 N_D_1 N_4_2 1.34709e-18
cc_7 N_D_3 N_4_15 4.94765e-18
cc_8 N_D_5 N_4_31 5.16987e-18
x_PM_DHLx2_ASAP7_75t_R%Q vss Q N_M7_d N_M8_d N_M16_d N_M17_d N_Q_7 N_Q_1 N_Q_8 N_Q_2 N_Q_13 PM_DHLx2_ASAP7_75t_R%Q
cc_9 N_Q_7 N_8_28 5.77422e-19
cc_10 N_Q_7 N_8_2 1.70108e-18
cc_11 N_Q_7 N_8_29 2.90621e-18
cc_12 N_Q_7 N_8_3 5.86107e-19
cc_13 N_Q_7 N_8_15 8.39541e-19
cc_14 N_Q_7 N_8_30 1.09446e-18
cc_15 N_Q_1 N_8_28 1.36284e-18
cc_16 N_Q_8 N_8_3 1.43552e-18
cc_17 N_Q_2 N_8_15 1.78019e-18
cc_18 N_Q_1 N_8_15 1.99191e-18
cc_19 N_Q_13 N_8_29 5.24071e-18
cc_20 N_Q_8 N_8_15 6.59804e-17
cc_21 N_Q_7 N_8_14 6.73935e-17
x_PM_DHLx2_ASAP7_75t_R%10 vss N_M2_d N_M3_s N_10_4 N_10_5 N_10_1 PM_DHLx2_ASAP7_75t_R%10
cc_22 N_10_4 N_4_2 1.95015e-18
cc_23 N_10_4 N_4_31 4.59665e-19
cc_24 N_10_4 N_4_15 7.29317e-17
cc_25 N_10_4 N_D_3 3.63805e-17
cc_26 N_10_5 N_6_1 6.58054e-19
cc_27 N_10_5 N_6_9 3.47628e-17
cc_28 N_10_1 N_8_8 1.24688e-18
cc_29 N_10_1 N_8_17 6.09136e-19
cc_30 N_10_1 N_8_16 2.51422e-18
x_PM_DHLx2_ASAP7_75t_R%4 vss N_M1_g N_M10_g N_M12_g N_M4_g N_M0_s N_M9_s N_4_20 N_4_22 N_4_7 N_4_6 N_4_23 N_4_18 N_4_17 N_4_30 N_4_1 N_4_28 N_4_25 N_4_33 N_4_27 N_4_29 N_4_14 N_4_24 N_4_2 N_4_15 N_4_31 N_4_3 N_4_16 N_4_8 N_4_32 PM_DHLx2_ASAP7_75t_R%4
cc_31 N_4_20 N_CLK_3 1.94589e-19
cc_32 N_4_22 N_CLK_3 2.11358e-19
cc_33 N_4_7 N_CLK_3 1.02899e-18
cc_34 N_4_6 N_CLK_3 1.07588e-18
cc_35 N_4_23 N_CLK_3 2.82182e-19
cc_36 N_4_18 N_CLK_3 1.10371e-17
cc_37 N_4_17 N_CLK_3 1.11039e-17
cc_38 N_4_30 N_CLK_3 3.64378e-19
cc_39 N_4_1 N_CLK_3 5.53865e-19
cc_40 N_4_28 N_CLK_3 5.89585e-19
cc_41 N_4_1 N_CLK_1 3.60115e-18
cc_42 N_4_25 N_CLK_6 1.0989e-18
cc_43 N_4_22 N_CLK_5 1.57299e-18
cc_44 N_4_33 N_CLK_5 1.62478e-18
cc_45 N_4_27 N_CLK_7 1.85043e-18
cc_46 N_4_22 N_CLK_8 2.25059e-18
cc_47 N_4_29 N_CLK_4 2.67156e-18
cc_48 N_4_20 N_CLK_5 2.82939e-18
cc_49 N_4_25 N_CLK_4 2.93271e-18
cc_50 N_4_14 N_CLK_3 3.5637e-17
x_PM_DHLx2_ASAP7_75t_R%6 vss N_M3_g N_M13_g N_M1_d N_M10_d N_6_3 N_6_15 N_6_14 N_6_11 N_6_10 N_6_4 N_6_9 N_6_18 N_6_17 N_6_16 N_6_1 N_6_12 PM_DHLx2_ASAP7_75t_R%6
cc_51 N_6_3 N_CLK_7 2.64236e-19
cc_52 N_6_15 N_CLK_7 1.01638e-18
cc_53 N_6_14 N_CLK_7 2.84989e-18
cc_54 N_6_11 N_4_7 5.51297e-20
cc_55 N_6_11 N_4_6 5.76364e-20
cc_56 N_6_11 N_4_25 1.78671e-19
cc_57 N_6_11 N_4_22 2.54129e-19
cc_58 N_6_15 N_4_22 4.50665e-18
cc_59 N_6_10 N_4_14 1.11222e-17
cc_60 N_6_4 N_4_22 4.01379e-19
cc_61 N_6_4 N_4_1 4.08307e-19
cc_62 N_6_9 N_4_3 4.95195e-19
cc_63 N_6_18 N_4_24 5.11976e-19
cc_64 N_6_17 N_4_24 5.33852e-19
cc_65 N_6_16 N_4_29 5.3794e-19
cc_66 N_6_14 N_4_23 6.08637e-19
cc_67 N_6_17 N_4_33 6.96941e-19
cc_68 N_6_16 N_4_33 7.25925e-19
cc_69 N_6_3 N_4_14 7.96617e-19
cc_70 N_6_1 N_4_2 2.40527e-18
cc_71 N_6_11 N_4_1 9.32409e-19
cc_72 N_6_16 N_4_30 9.68826e-19
cc_73 N_6_4 N_4_14 1.21251e-18
cc_74 N_6_9 N_4_15 1.63008e-18
cc_75 N_6_16 N_4_23 3.5143e-18
cc_76 N_6_17 N_4_31 3.65187e-18
cc_77 N_6_9 N_4_16 8.57408e-18
cc_78 N_6_18 N_4_33 1.69532e-17
cc_79 N_6_11 N_4_14 3.89363e-17
cc_80 N_6_18 N_D_5 1.0178e-18
cc_81 N_6_12 N_D_4 1.25974e-18
cc_82 N_6_16 N_D_5 8.28018e-18
x_PM_DHLx2_ASAP7_75t_R%7 vss N_M5_g N_M14_g N_M6_d N_M15_d N_7_9 N_7_13 N_7_4 N_7_17 N_7_3 N_7_16 N_7_12 N_7_1 N_7_11 N_7_10 N_7_15 PM_DHLx2_ASAP7_75t_R%7
cc_83 N_7_9 N_4_3 1.71771e-19
cc_84 N_7_9 N_4_8 5.455e-18
cc_85 N_7_9 N_4_32 3.35326e-19
cc_86 N_7_13 N_4_8 4.56596e-19
cc_87 N_7_4 N_4_8 7.85152e-19
cc_88 N_7_17 N_4_8 1.3512e-18
cc_89 N_7_9 N_4_16 1.42525e-17
x_PM_DHLx2_ASAP7_75t_R%8 vss N_M6_g N_M15_g N_M3_d N_M4_s N_M7_g N_M16_g N_M8_g N_M17_g N_M12_d N_M13_s N_8_16 N_8_18 N_8_7 N_8_19 N_8_25 N_8_22 N_8_17 N_8_1 N_8_26 N_8_27 N_8_8 N_8_30 N_8_23 N_8_13 N_8_24 N_8_21 N_8_2 N_8_28 N_8_20 N_8_29 N_8_3 N_8_15 N_8_14 PM_DHLx2_ASAP7_75t_R%8
cc_90 N_8_16 N_4_32 1.21492e-19
cc_91 N_8_16 N_4_24 1.33481e-19
cc_92 N_8_18 N_4_15 1.0075e-17
cc_93 N_8_7 N_4_2 2.35203e-19
cc_94 N_8_19 N_4_15 2.44272e-17
cc_95 N_8_25 N_4_32 2.70473e-19
cc_96 N_8_7 N_4_24 4.23785e-19
cc_97 N_8_22 N_4_32 4.33496e-19
cc_98 N_8_17 N_4_16 5.5869e-18
cc_99 N_8_7 N_4_31 5.06244e-19
cc_100 N_8_1 N_4_8 1.63e-18
cc_101 N_8_26 N_4_33 6.02899e-19
cc_102 N_8_27 N_4_8 6.3682e-19
cc_103 N_8_8 N_4_16 6.57216e-19
cc_104 N_8_18 N_4_2 7.07287e-19
cc_105 N_8_30 N_4_32 9.1456e-19
cc_106 N_8_26 N_4_3 1.03352e-18
cc_107 N_8_27 N_4_32 1.60658e-18
cc_108 N_8_7 N_4_15 1.84122e-18
cc_109 N_8_23 N_4_24 3.66862e-18
cc_110 N_8_30 N_4_33 4.10935e-18
cc_111 N_8_26 N_4_32 4.67625e-18
cc_112 N_8_23 N_4_33 5.15048e-18
cc_113 N_8_13 N_4_8 6.3119e-18
cc_114 N_8_16 N_4_16 3.18991e-17
cc_115 N_8_18 N_6_9 1.09695e-17
cc_116 N_8_23 N_6_9 2.42595e-19
cc_117 N_8_24 N_6_17 2.73138e-19
cc_118 N_8_19 N_6_9 5.58983e-18
cc_119 N_8_30 N_6_18 6.38544e-19
cc_120 N_8_23 N_6_18 7.58385e-19
cc_121 N_8_25 N_6_17 7.63148e-19
cc_122 N_8_8 N_6_1 8.10369e-19
cc_123 N_8_26 N_6_17 2.12536e-18
cc_124 N_8_7 N_6_9 1.00719e-18
cc_125 N_8_8 N_6_9 1.05088e-18
cc_126 N_8_16 N_6_1 1.6639e-18
cc_127 N_8_21 N_6_17 2.78134e-18
cc_128 N_8_16 N_6_9 9.63153e-18
cc_129 N_8_17 N_6_9 4.55579e-17
cc_130 N_8_2 N_7_9 8.87084e-20
cc_131 N_8_28 N_7_9 9.43936e-20
cc_132 N_8_27 N_7_9 2.32521e-19
cc_133 N_8_8 N_7_9 3.88919e-19
cc_134 N_8_13 N_7_3 4.18972e-19
cc_135 N_8_28 N_7_17 4.25043e-19
cc_136 N_8_30 N_7_13 4.91849e-19
cc_137 N_8_27 N_7_16 6.26536e-19
cc_138 N_8_1 N_7_17 8.12169e-19
cc_139 N_8_20 N_7_12 8.59998e-19
cc_140 N_8_1 N_7_9 9.43605e-19
cc_141 N_8_27 N_7_1 9.84482e-19
cc_142 N_8_13 N_7_1 1.06086e-18
cc_143 N_8_13 N_7_11 6.39423e-18
cc_144 N_8_13 N_7_10 6.55344e-18
cc_145 N_8_30 N_7_17 2.55289e-18
cc_146 N_8_27 N_7_15 2.9186e-18
cc_147 N_8_25 N_7_15 3.43826e-18
cc_148 N_8_27 N_7_17 3.9447e-18
cc_149 N_8_13 N_7_9 3.0771e-17
x_PM_DHLx2_ASAP7_75t_R%11 vss N_M13_d N_M14_s N_11_4 N_11_1 N_11_5 PM_DHLx2_ASAP7_75t_R%11
cc_150 N_11_4 N_4_32 1.37189e-19
cc_151 N_11_1 N_4_3 1.00663e-18
cc_152 N_11_5 N_4_8 1.07295e-18
cc_153 N_11_1 N_4_16 2.04886e-18
cc_154 N_11_5 N_4_16 6.94687e-18
cc_155 N_11_4 N_4_16 2.4127e-17
cc_156 N_11_4 N_6_9 1.50254e-17
cc_157 N_11_5 N_7_9 1.44589e-17
cc_158 N_11_1 N_8_19 2.95599e-19
cc_159 N_11_1 N_8_26 3.98966e-19
cc_160 N_11_1 N_8_23 4.23184e-19
cc_161 N_11_4 N_8_7 5.24261e-19
cc_162 N_11_1 N_8_22 2.09589e-18
x_PM_DHLx2_ASAP7_75t_R%13 vss N_M11_d N_M12_s N_13_1 PM_DHLx2_ASAP7_75t_R%13
cc_163 N_13_1 N_4_15 1.68469e-17
cc_164 N_13_1 N_D_3 1.66722e-17
x_PM_DHLx2_ASAP7_75t_R%12 vss N_M4_d N_M5_s N_12_1 PM_DHLx2_ASAP7_75t_R%12
cc_165 N_12_1 N_4_16 7.57347e-18
cc_166 N_12_1 N_7_9 7.67407e-18
Rjoin N_M0_s CLK 1
.ends
