* Written by tests/cases/make_faults.py from asap7sc7p5t_28_R.sp (ASAP7, BSD 3-Clause licence): M13, M14, M15, M16, M30, M31, M32, M33 on Q twice as long
.subckt PM_DFFLQx4_ASAP7_75t_R%CLK vss 18 9 15 3 5 7 1 8 6 4
c1 1 vss 3.64604e-18
c2 3 vss 6.95598e-17
c3 4 vss 2.44471e-18
c4 5 vss 2.12977e-18
c5 6 vss 1.19532e-18
c6 7 vss 4.07764e-18
c7 8 vss 3.87251e-18
r1 8 24 3.22357
r2 7 22 3.22357
r3 23 24 0.502848
r4 5 20 2.6406
r5 5 23 0.502848
r6 21 22 0.502848
r7 4 17 1.76614
r8 4 21 0.502848
r9 18 19 0.874462
r10 18 17 1.57403
r11 6 19 2.85657
r12 6 20 4.43061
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
.subckt PM_DFFLQx4_ASAP7_75t_R%14 vss 7 12 4 1 5
c1 1 vss 5.90625e-18
c2 4 vss 1.65085e-18
c3 5 vss 2.051e-18
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 9.64198
r4 8 9 7.05511
r5 1 8 8.7013
r6 4 1 0.462963
r7 7 4 0.0925926
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%16 vss 2 3 1
c1 1 vss 5.6326e-19
r1 2 1 0.62963
r2 3 1 0.62963
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%17 vss 2 3 1
c1 1 vss 7.62816e-19
r1 2 1 0.209877
r2 3 1 0.209877
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%D vss 16 7 13 3 1 6 5 4
c1 1 vss 5.03455e-18
c2 3 vss 9.18697e-17
c3 4 vss 5.37146e-18
c4 5 vss 5.12684e-18
c5 6 vss 5.81987e-18
r1 5 20 3.48349
r2 4 15 5.17411
r3 19 20 9.44419
r4 18 19 8.97781
r5 16 17 2.85657
r6 16 15 4.37231
r7 6 17 5.07188
r8 6 18 4.43061
r9 1 10 10.4265
r10 1 18 19.3796
r11 13 12 14.6259
r12 11 12 2.7211
r13 10 11 5.79936
r14 9 10 5.79936
r15 8 9 2.7211
r16 7 8 14.6259
r17 7 3 14.6259
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%18 vss 2 3 1
c1 1 vss 5.81326e-19
r1 2 1 0.62963
r2 3 1 0.62963
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%8 vss 21 25 51 54 60 63 10 18 13 3 19 16 11 1 20 4 12 17 9 14 15
c1 1 vss 2.40175e-19
c2 3 vss 4.66348e-18
c3 4 vss 4.7385e-18
c4 9 vss 3.86684e-17
c5 10 vss 1.9602e-18
c6 11 vss 3.1883e-19
c7 12 vss 2.03256e-18
c8 13 vss 3.8698e-19
c9 14 vss 5.94797e-18
c10 15 vss 1.31178e-20
c11 16 vss 2.59883e-18
c12 17 vss 6.92637e-18
c13 18 vss 1.24979e-18
c14 19 vss 6.56976e-19
c15 20 vss 8.392e-19
r1 13 3 0.231482
r2 63 62 0.0925926
r3 61 62 0.166667
r4 3 61 0.444445
r5 12 3 0.462963
r6 60 12 0.0925926
r7 3 48 19.3796
r8 11 42 0.231482
r9 54 53 0.0925926
r10 52 53 0.166667
r11 42 52 0.444445
r12 10 42 0.462963
r13 51 10 0.0925926
r14 48 49 3.14806
r15 46 49 3.14806
r16 45 46 2.56509
r17 17 45 4.19742
r18 4 40 19.3796
r19 4 42 16.5033
r20 16 38 3.01468
r21 16 17 4.18063
r22 40 41 3.14806
r23 14 35 5.11582
r24 14 41 1.96775
r25 37 38 6.7625
r26 36 37 4.43061
r27 19 36 3.14806
r28 34 35 6.29612
r29 33 34 2.91487
r30 18 33 2.68168
r31 15 31 4.18306
r32 15 18 2.78392
r33 15 19 3.83327
r34 30 31 4.19742
r35 29 30 3.03147
r36 20 28 6.29612
r37 20 29 6.29612
r38 27 28 19.3796
r39 1 23 5.58398
r40 1 27 6.79332
r41 25 24 17.177
r42 23 24 16.6923
r43 22 23 15.1617
r44 21 22 15.6464
r45 21 9 5.44221
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%4 vss 41 47 95 104 108 113 116 118 23 24 26 27 9 8 33 21 22 32 31 1 30 36 28 16 34 2 17 4 5 35 3 10 18 20 19
c1 1 vss 2.33934e-18
c2 2 vss 5.05106e-19
c3 3 vss 7.75729e-20
c4 4 vss 4.35482e-20
c5 5 vss 9.34205e-19
c6 8 vss 8.30728e-18
c7 9 vss 8.22871e-18
c8 10 vss 4.57677e-18
c9 16 vss 7.08136e-17
c10 17 vss 7.95728e-18
c11 18 vss 6.68344e-18
c12 19 vss 6.16124e-18
c13 20 vss 7.37809e-18
c14 21 vss 3.29266e-17
c15 22 vss 3.29335e-17
c16 23 vss 4.293e-18
c17 24 vss 3.31665e-18
c18 25 vss 4.10487e-18
c19 26 vss 1.46453e-18
c20 27 vss 7.17248e-19
c21 28 vss 1.22284e-17
c22 29 vss 2.58643e-18
c23 30 vss 4.99991e-18
c24 31 vss 3.96113e-18
c25 32 vss 1.37471e-18
c26 33 vss 5.087e-19
c27 34 vss 1.3372e-18
c28 35 vss 1.48332e-18
c29 36 vss 3.27809e-17
r1 118 117 0.0462963
r2 22 117 0.231482
r3 116 115 0.0462963
r4 21 115 0.231482
r5 9 101 19.3796
r6 8 98 19.3796
r7 113 112 8.84359
r8 20 112 8.89461
r9 108 109 23.4695
r10 19 109 23.5205
r11 104 105 23.4695
r12 18 105 23.5205
r13 100 101 2.09871
r14 31 100 2.3319
r15 97 98 2.09871
r16 30 97 2.3319
r17 5 92 2.78395
r18 5 20 7.42683
r19 4 87 10.3807
r20 4 19 7.42683
r21 3 83 2.78395
r22 3 18 7.42683
r23 95 94 16.4967
r24 17 94 6.6497
r25 25 79 3.36447
r26 25 31 2.5483
r27 23 78 3.36447
r28 23 30 2.5483
r29 91 92 4.8113
r30 90 91 10.8887
r31 89 90 13.6742
r32 88 89 13.6742
r33 87 88 13.6742
r34 86 87 13.6742
r35 85 86 13.6742
r36 84 85 13.6742
r37 82 83 10.3823
r38 81 84 7.59679
r39 80 81 6.07743
r40 10 80 6.07743
r41 10 82 11.9016
r42 2 72 19.3796
r43 2 17 10.4265
r44 29 79 3.14806
r45 77 78 7.11229
r46 76 77 10.9599
r47 28 76 8.62802
r48 74 80 19.3796
r49 35 74 3.84763
r50 72 73 4.78039
r51 34 70 3.61444
r52 34 73 4.19742
r53 67 68 1.90199
r54 24 67 0.9184
r55 24 28 2.63085
r56 24 29 0.998523
r57 65 74 19.5347
r58 64 65 18.8884
r59 63 64 18.8884
r60 63 70 19.5347
r61 62 63 15.2739
r62 61 62 20.2875
r63 60 61 9.211
r64 59 60 14.691
r65 58 59 14.691
r66 58 68 19.5347
r67 36 58 2.68168
r68 55 56 3.49785
r69 55 60 19.5347
r70 26 53 2.78392
r71 26 56 2.31754
r72 33 53 4.19742
r73 27 52 4.18063
r74 27 33 2.78149
r75 51 52 4.08082
r76 50 51 0.46638
r77 49 50 2.2153
r78 32 49 2.68168
r79 1 44 10.4265
r80 1 49 19.3796
r81 47 46 14.6259
r82 45 46 7.31297
r83 44 45 5.79936
r84 43 44 5.79936
r85 42 43 7.31297
r86 41 42 14.6259
r87 41 16 10.0341
r88 9 22 1e-05
r89 8 21 1e-05
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%6 vss 26 30 61 64 67 69 19 5 6 18 17 14 12 16 13 22 11 2 21 20 1 15
c1 1 vss 3.76e-19
c2 2 vss 4.3243e-19
c3 5 vss 7.75841e-18
c4 6 vss 7.5487e-18
c5 11 vss 7.49591e-18
c6 12 vss 7.72515e-18
c7 13 vss 3.25699e-17
c8 14 vss 3.26378e-17
c9 15 vss 3.08542e-18
c10 16 vss 2.81543e-18
c11 17 vss 9.27038e-18
c12 18 vss 8.35507e-18
c13 19 vss 7.2691e-18
c14 20 vss 9.99896e-19
c15 21 vss 1.96789e-18
c16 22 vss 1.93092e-17
r1 14 6 0.231482
r2 69 14 0.0462963
r3 13 5 0.231482
r4 67 13 0.0462963
r5 6 58 19.3796
r6 5 55 19.3796
r7 64 63 16.4967
r8 61 62 16.4967
r9 12 62 15.8334
r10 12 63 15.8334
r11 58 59 5.24677
r12 18 59 7.34548
r13 55 56 5.24677
r14 17 56 7.34548
r15 2 50 19.3796
r16 2 12 6.54019
r17 16 49 3.36447
r18 16 18 4.64701
r19 15 46 3.36447
r20 15 17 4.64701
r21 21 50 7.34548
r22 48 49 3.14806
r23 47 48 2.3319
r24 45 46 7.11229
r25 44 45 6.52931
r26 43 47 4.19742
r27 42 43 4.19742
r28 19 42 4.19742
r29 19 44 4.43061
r30 40 50 19.5347
r31 39 40 18.3054
r32 38 39 29.3819
r33 37 38 15.2739
r34 36 37 18.8884
r35 35 36 18.8884
r36 35 42 19.5347
r37 22 35 2.68168
r38 33 37 19.5347
r39 20 33 6.52931
r40 1 28 9.2451
r41 1 33 19.3796
r42 30 29 16.4967
r43 28 29 15.8334
r44 27 28 6.6497
r45 26 27 16.4967
r46 26 11 14.6259
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%7 vss 20 24 44 45 50 52 3 1 4 12 13 17 19 11 10 18 14 16
c1 1 vss 2.1552e-18
c2 3 vss 4.59811e-18
c3 4 vss 8.38271e-18
c4 10 vss 5.24642e-17
c5 11 vss 3.98743e-18
c6 12 vss 3.74465e-18
c7 13 vss 3.35768e-18
c8 14 vss 5.2728e-19
c9 15 vss 2.64192e-18
c10 16 vss 2.14012e-18
c11 17 vss 4.01641e-18
c12 18 vss 3.21071e-18
c13 19 vss 1.65029e-18
r1 52 51 0.0925926
r2 13 51 0.462963
r3 12 4 0.462963
r4 50 12 0.0925926
r5 47 13 12.6992
r6 4 47 12.6992
r7 4 17 19.3796
r8 45 43 0.0925926
r9 3 43 0.537037
r10 11 3 0.537037
r11 44 11 0.0925926
r12 15 39 3.01468
r13 15 17 4.06404
r14 3 18 19.3796
r15 38 39 6.7625
r16 37 38 4.43061
r17 36 37 3.14806
r18 35 36 5.01358
r19 19 32 3.60008
r20 19 35 4.78039
r21 18 33 4.19742
r22 31 32 1.96775
r23 14 30 1.38478
r24 14 31 1.96775
r25 14 33 3.01711
r26 29 30 7.34548
r27 28 29 8.97781
r28 16 28 3.03147
r29 1 22 6.54019
r30 1 28 19.3796
r31 24 23 24.1498
r32 22 23 23.4865
r33 21 22 8.18032
r34 20 21 8.84359
r35 20 10 5.44221
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%9 vss 19 23 35 44 9 14 18 4 3 1 17 12 15 16 11 10
c1 1 vss 1.54114e-18
c2 3 vss 6.37418e-18
c3 4 vss 6.66295e-18
c4 9 vss 4.13853e-17
c5 10 vss 1.8702e-17
c6 11 vss 1.87376e-17
c7 12 vss 2.83216e-18
c8 13 vss 3.69525e-18
c9 14 vss 3.64704e-18
c10 15 vss 2.02176e-18
c11 16 vss 1.38964e-17
c12 17 vss 9.15607e-18
c13 18 vss 8.80786e-18
r1 11 4 0.462963
r2 44 11 0.0925926
r3 4 41 19.3796
r4 41 42 5.24677
r5 17 42 7.34548
r6 14 39 6.74572
r7 14 17 4.64701
r8 38 39 6.7625
r9 37 38 5.71315
r10 36 37 5.82974
r11 18 36 8.97781
r12 10 3 0.462963
r13 35 10 0.0925926
r14 13 33 4.64701
r15 13 18 8.84443
r16 3 31 19.3796
r17 32 33 6.29612
r18 31 32 6.29612
r19 30 31 6.29612
r20 16 30 6.29612
r21 12 15 6.39593
r22 12 16 4.64701
r23 15 27 8.04505
r24 1 21 6.4735
r25 1 27 19.3796
r26 23 22 21.4287
r27 21 22 20.944
r28 20 21 10.9099
r29 19 20 11.3946
r30 19 9 5.44221
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%11 vss 23 27 40 43 50 53 57 61 73 74 77 78 14 18 19 20 21 4 13 9 3 1 10 15 17 11 22 12
c1 1 vss 1.74395e-17
c2 3 vss 9.64545e-18
c3 4 vss 1.02658e-17
c4 9 vss 8.04332e-17
c5 10 vss 8.04618e-17
c6 11 vss 8.07089e-17
c7 12 vss 9.26137e-17
c8 13 vss 1.19825e-17
c9 14 vss 1.19091e-17
c10 15 vss 2.79097e-18
c11 16 vss 2.40432e-19
c12 17 vss 2.7907e-18
c13 18 vss 9.00769e-18
c14 19 vss 8.89525e-18
c15 20 vss 4.89315e-18
c16 21 vss 4.25478e-18
c17 22 vss 3.51855e-18
r1 78 76 0.0308642
r2 4 76 0.179012
r3 14 4 0.179012
r4 77 14 0.0308642
r5 74 72 0.0308642
r6 3 72 0.179012
r7 13 3 0.179012
r8 73 13 0.0308642
r9 4 69 19.3796
r10 3 67 19.3796
r11 69 70 7.34548
r12 19 69 2.68168
r13 67 68 7.34548
r14 18 67 2.68168
r15 17 66 3.24787
r16 17 70 5.69637
r17 15 64 3.24787
r18 15 68 5.69637
r19 65 66 6.7625
r20 21 65 6.52931
r21 63 64 8.97781
r22 20 63 6.7625
r23 16 48 4.06646
r24 16 20 1.50137
r25 16 21 3.48349
r26 61 60 14.6259
r27 59 60 2.55104
r28 57 58 14.6259
r29 55 58 2.89117
r30 12 37 6.54019
r31 12 55 5.96942
r32 12 59 5.62929
r33 53 52 16.3266
r34 50 51 16.6668
r35 11 35 6.54019
r36 11 51 6.81977
r37 11 52 6.47963
r38 47 48 5.24677
r39 22 45 3.14806
r40 22 47 3.14806
r41 43 42 16.3266
r42 40 41 16.6668
r43 10 32 6.27904
r44 10 41 6.81977
r45 10 42 6.47963
r46 36 37 12.6539
r47 35 36 12.6539
r48 34 35 12.6539
r49 33 34 10.1729
r50 32 33 2.48102
r51 32 45 19.3796
r52 31 32 2.48102
r53 30 31 10.1729
r54 1 25 6.54019
r55 1 30 12.6539
r56 27 26 16.3266
r57 25 26 6.47963
r58 24 25 6.81977
r59 23 24 16.6668
r60 23 9 14.6259
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%15 vss 7 12 1 5 4
c1 1 vss 6.32529e-18
c2 4 vss 1.77532e-18
c3 5 vss 2.17702e-18
r1 12 11 0.0925926
r2 5 11 0.462963
r3 9 5 8.23096
r4 8 9 7.05511
r5 1 8 10.1123
r6 4 1 0.462963
r7 7 4 0.0925926
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%10 vss 32 38 75 76 79 83 86 89 93 94 18 16 6 14 24 22 23 15 5 21 2 19 27 20 28 26 11 1 17 25 29 13 12
c1 1 vss 1.77673e-18
c2 2 vss 7.88434e-18
c3 5 vss 4.60958e-18
c4 6 vss 4.61961e-18
c5 11 vss 5.33201e-17
c6 12 vss 8.64184e-17
c7 13 vss 8.12149e-17
c8 14 vss 3.84791e-18
c9 15 vss 3.96616e-18
c10 16 vss 6.21614e-18
c11 17 vss 2.6477e-18
c12 18 vss 1.59274e-19
c13 19 vss 3.02235e-19
c14 20 vss 1.15468e-18
c15 21 vss 8.28199e-18
c16 22 vss 1.73018e-18
c17 23 vss 1.78915e-18
c18 24 vss 2.29729e-18
c19 25 vss 7.69442e-19
c20 26 vss 7.45402e-19
c21 27 vss 1.13789e-18
c22 28 vss 2.11549e-18
c23 29 vss 8.11011e-18
r1 94 92 0.0925926
r2 5 92 0.537037
r3 14 5 0.537037
r4 93 14 0.0925926
r5 89 88 16.3266
r6 86 87 16.6668
r7 13 69 6.54019
r8 13 87 6.81977
r9 13 88 6.47963
r10 83 82 14.6259
r11 81 82 2.55104
r12 79 80 14.6259
r13 77 80 2.89117
r14 12 65 6.27904
r15 12 77 5.96942
r16 12 81 5.62929
r17 76 74 0.0925926
r18 6 74 0.537037
r19 15 6 0.537037
r20 75 15 0.0925926
r21 5 63 19.3796
r22 68 69 12.6539
r23 66 68 10.1729
r24 65 66 2.48102
r25 2 65 2.48102
r26 6 56 19.3796
r27 63 64 3.14806
r28 61 64 3.14806
r29 60 61 2.56509
r30 21 60 4.19742
r31 58 65 19.3796
r32 28 58 4.6638
r33 56 57 3.14806
r34 16 23 7.21452
r35 16 57 1.96775
r36 17 49 4.64701
r37 17 21 4.18063
r38 53 58 19.5347
r39 52 53 12.5922
r40 51 52 12.5922
r41 29 51 2.68168
r42 50 51 39.0693
r43 27 50 4.19742
r44 23 45 6.50021
r45 48 49 6.29612
r46 47 48 4.43061
r47 22 47 6.29612
r48 20 46 0.9184
r49 20 50 1.50855
r50 20 51 39.0693
r51 18 45 0.9184
r52 18 22 4.67854
r53 44 46 4.19024
r54 26 44 4.19742
r55 43 45 4.4015
r56 42 43 6.29612
r57 24 42 6.29612
r58 19 41 4.88263
r59 19 24 5.11582
r60 19 26 1.38478
r61 25 41 4.19742
r62 40 41 19.3796
r63 1 35 4.22396
r64 1 40 6.49795
r65 38 37 14.6259
r66 36 37 11.9048
r67 35 36 5.79936
r68 34 35 5.79936
r69 33 34 11.9048
r70 32 33 14.6259
r71 32 11 5.44221
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%13 vss 7 9 4 5 1
c1 1 vss 8.28241e-18
c2 4 vss 2.88478e-18
c3 5 vss 1.7562e-18
r1 9 8 0.0308642
r2 5 8 0.154321
r3 4 1 0.154321
r4 7 4 0.0308642
r5 1 5 1e-05
.ends
.subckt PM_DFFLQx4_ASAP7_75t_R%Q vss 35 26 27 41 42 50 51 54 55 16 3 2 4 1 18 17 14 13 15
c1 1 vss 7.21849e-18
c2 2 vss 7.17556e-18
c3 3 vss 8.53352e-18
c4 4 vss 8.49091e-18
c5 13 vss 4.35816e-18
c6 14 vss 4.43023e-18
c7 15 vss 4.32066e-18
c8 16 vss 4.42067e-18
c9 17 vss 2.89023e-18
c10 18 vss 3.15681e-18
c11 19 vss 3.00626e-18
c12 20 vss 3.00626e-18
c13 21 vss 1.52963e-17
c14 22 vss 1.51783e-17
c15 23 vss 8.89638e-18
r1 55 53 0.0308642
r2 2 53 0.179012
r3 15 2 0.179012
r4 54 15 0.0308642
r5 2 47 19.3796
r6 51 49 0.0308642
r7 4 49 0.179012
r8 16 4 0.179012
r9 50 16 0.0308642
r10 18 45 4.64944
r11 18 47 3.01711
r12 4 43 19.3796
r13 43 44 9.32759
r14 22 43 8.86121
r15 22 45 10.4935
r16 20 38 2.48126
r17 20 44 7.66726
r18 42 40 0.0308642
r19 3 40 0.179012
r20 14 3 0.179012
r21 41 14 0.0308642
r22 37 38 6.8096
r23 36 37 5.66048
r24 35 36 0.97888
r25 35 34 0.6384
r26 33 34 5.49024
r27 23 33 6.97984
r28 3 31 19.3796
r29 19 32 7.66726
r30 19 23 2.48126
r31 31 32 9.32759
r32 30 31 8.86121
r33 21 29 4.64944
r34 21 30 10.4935
r35 17 29 3.01711
r36 1 17 19.3796
r37 27 25 0.0308642
r38 1 25 0.179012
r39 13 1 0.179012
r40 26 13 0.0308642
.ends
.subckt DFFLQx4_ASAP7_75t_R VSS VDD CLK D Q
M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 N_M3_d N_M3_g N_M3_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M5 VSS N_M5_g N_M5_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M6 N_M6_d N_M6_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M7 N_M7_d N_M7_g N_M7_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M8 N_M8_d N_M8_g N_M8_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M9 VSS N_M9_g N_M9_s VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M10 N_M10_d N_M10_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
M11 N_M11_d N_M11_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M12 N_M12_d N_M12_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M13 N_M13_d N_M13_g VSS VSS nmos_rvt L=4e-08 W=8.1e-08 nfin=3
M14 N_M14_d N_M14_g VSS VSS nmos_rvt L=4e-08 W=8.1e-08 nfin=3
M15 N_M15_d N_M15_g VSS VSS nmos_rvt L=4e-08 W=8.1e-08 nfin=3
M16 N_M16_d N_M16_g VSS VSS nmos_rvt L=4e-08 W=8.1e-08 nfin=3
M17 VDD N_M17_g N_M17_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M18 N_M18_d N_M18_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M19 N_M19_d N_M19_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M21 N_M21_d N_M21_g N_M21_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M22 VDD N_M22_g N_M22_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M23 N_M23_d N_M23_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M24 N_M24_d N_M24_g N_M24_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M25 N_M25_d N_M25_g N_M25_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M26 VDD N_M26_g N_M26_s VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M27 N_M27_d N_M27_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1
M28 N_M28_d N_M28_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M29 N_M29_d N_M29_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
M30 N_M30_d N_M30_g VDD VDD pmos_rvt L=4e-08 W=8.1e-08 nfin=3
M31 N_M31_d N_M31_g VDD VDD pmos_rvt L=4e-08 W=8.1e-08 nfin=3
M32 N_M32_d N_M32_g VDD VDD pmos_rvt L=4e-08 W=8.1e-08 nfin=3
M33 N_M33_d N_M33_g VDD VDD pmos_rvt L=4e-08 W=8.1e-08 nfin=3
x_PM_DFFLQx4_ASAP7_75t_R%CLK vss CLK N_M0_g N_M17_g N_CLK_3 N_CLK_5 N_CLK_7 N_CLK_1 N_CLK_8 N_CLK_6 N_CLK_4 PM_DFFLQx4_ASAP7_75t_R%CLK
x_PM_DFFLQx4_ASAP7_75t_R%14 vss N_M21_d N_M22_s N_14_4 N_14_1 N_14_5 PM_DFFLQx4_ASAP7_75t_R%14
cc_1 N_14_4 N_4_10 1.06089e-19
cc_2 N_14_1 N_4_3 8.00105e-19
cc_3 N_14_5 N_4_10 1.02275e-18
cc_4 N_14_1 N_4_18 1.90472e-18
cc_5 N_14_5 N_4_18 6.55165e-18
cc_6 N_14_4 N_4_18 2.27223e-17
cc_7 N_14_4 N_6_11 1.39038e-17
cc_8 N_14_5 N_7_10 1.86213e-17
cc_9 N_14_1 N_8_19 3.97231e-19
cc_10 N_14_1 N_8_17 4.04452e-19
cc_11 N_14_4 N_8_3 5.08354e-19
cc_12 N_14_1 N_8_16 2.59891e-18
x_PM_DFFLQx4_ASAP7_75t_R%16 vss N_M4_d N_M5_s N_16_1 PM_DFFLQx4_ASAP7_75t_R%16
cc_13 N_16_1 N_4_18 7.56851e-18
cc_14 N_16_1 N_7_10 7.67709e-18
x_PM_DFFLQx4_ASAP7_75t_R%17 vss N_M19_d N_M20_s N_17_1 PM_DFFLQx4_ASAP7_75t_R%17
cc_15 N_17_1 N_4_17 1.68092e-17
cc_16 N_17_1 N_D_3 1.66346e-17
x_PM_DFFLQx4_ASAP7_75t_R%D vss D N_M2_g N_M19_g N_D_3 N_D_1 N_D_6 N_D_5 N_D_4 PM_DFFLQx4_ASAP7_75t_R%D
cc_17 N_D_3 N_4_27 9.63616e-20
cc_18 N_D_3 N_4_33 9.85815e-20
cc_19 N_D_3 N_4_34 9.04788e-19
cc_20 N_D_1 N_4_2 2.27663e-18
cc_21 N_D_6 N_4_36 9.84234e-19
cc_22 N_D_6 N_4_34 4.26818e-18
cc_23 N_D_3 N_4_17 5.09496e-18
x_PM_DFFLQx4_ASAP7_75t_R%18 vss N_M25_d N_M26_s N_18_1 PM_DFFLQx4_ASAP7_75t_R%18
cc_24 N_18_1 N_4_20 7.5837e-18
cc_25 N_18_1 N_9_9 7.64497e-18
x_PM_DFFLQx4_ASAP7_75t_R%8 vss N_M6_g N_M23_g N_M3_d N_M4_s N_M20_d N_M21_s N_8_10 N_8_18 N_8_13 N_8_3 N_8_19 N_8_16 N_8_11 N_8_1 N_8_20 N_8_4 N_8_12 N_8_17 N_8_9 N_8_14 N_8_15 PM_DFFLQx4_ASAP7_75t_R%8
cc_26 N_8_10 N_4_35 1.33674e-19
cc_27 N_8_10 N_4_17 1.38016e-19
cc_28 N_8_10 N_4_4 1.68689e-19
cc_29 N_8_10 N_4_34 1.841e-19
cc_30 N_8_18 N_4_35 2.22311e-19
cc_31 N_8_13 N_4_17 2.38447e-17
cc_32 N_8_3 N_4_34 1.55505e-18
cc_33 N_8_3 N_4_2 3.03936e-19
cc_34 N_8_19 N_4_35 2.7163e-18
cc_35 N_8_16 N_4_35 4.17315e-19
cc_36 N_8_11 N_4_18 5.42819e-18
cc_37 N_8_1 N_4_10 2.02323e-18
cc_38 N_8_20 N_4_10 5.86475e-19
cc_39 N_8_4 N_4_18 6.14234e-19
cc_40 N_8_12 N_4_2 7.37022e-19
cc_41 N_8_19 N_4_3 1.006e-18
cc_42 N_8_17 N_4_34 1.40665e-18
cc_43 N_8_17 N_4_36 1.50295e-18
cc_44 N_8_3 N_4_17 1.6875e-18
cc_45 N_8_20 N_4_35 3.19579e-18
cc_46 N_8_9 N_4_10 4.21462e-18
cc_47 N_8_12 N_4_17 9.61059e-18
cc_48 N_8_9 N_4_19 1.18227e-17
cc_49 N_8_10 N_4_18 3.08966e-17
cc_50 N_8_3 N_D_5 4.0237e-19
cc_51 N_8_17 N_D_5 1.59246e-18
cc_52 N_8_17 N_6_20 2.80453e-19
cc_53 N_8_19 N_6_20 2.00151e-18
cc_54 N_8_13 N_6_11 5.40805e-18
cc_55 N_8_14 N_6_20 4.313e-19
cc_56 N_8_4 N_6_1 8.4257e-19
cc_57 N_8_4 N_6_11 1.0092e-18
cc_58 N_8_3 N_6_11 1.03521e-18
cc_59 N_8_18 N_6_20 1.04796e-18
cc_60 N_8_20 N_6_22 1.44143e-18
cc_61 N_8_12 N_6_1 1.6078e-18
cc_62 N_8_19 N_6_22 2.19139e-18
cc_63 N_8_15 N_6_20 2.57847e-18
cc_64 N_8_10 N_6_11 9.38959e-18
cc_65 N_8_12 N_6_11 1.0492e-17
cc_66 N_8_11 N_6_11 4.43904e-17
cc_67 N_8_9 N_7_11 6.33579e-18
cc_68 N_8_4 N_7_1 3.29478e-19
cc_69 N_8_20 N_7_14 4.63724e-19
cc_70 N_8_20 N_7_1 8.87798e-19
cc_71 N_8_1 N_7_16 9.78364e-19
cc_72 N_8_20 N_7_19 1.00329e-18
cc_73 N_8_18 N_7_16 1.08464e-18
cc_74 N_8_1 N_7_10 1.11784e-18
cc_75 N_8_9 N_7_3 1.13449e-18
cc_76 N_8_9 N_7_1 1.1549e-18
cc_77 N_8_9 N_7_12 6.24089e-18
cc_78 N_8_20 N_7_16 6.68089e-18
cc_79 N_8_9 N_7_10 2.90395e-17
x_PM_DFFLQx4_ASAP7_75t_R%4 vss N_M1_g N_M18_g N_M20_g N_M4_g N_M7_g N_M25_g N_M0_s N_M17_s N_4_23 N_4_24 N_4_26 N_4_27 N_4_9 N_4_8 N_4_33 N_4_21 N_4_22 N_4_32 N_4_31 N_4_1 N_4_30 N_4_36 N_4_28 N_4_16 N_4_34 N_4_2 N_4_17 N_4_4 N_4_5 N_4_35 N_4_3 N_4_10 N_4_18 N_4_20 N_4_19 PM_DFFLQx4_ASAP7_75t_R%4
cc_80 N_4_23 N_CLK_3 7.93955e-20
cc_81 N_4_24 N_CLK_3 2.21911e-19
cc_82 N_4_26 N_CLK_3 2.24634e-19
cc_83 N_4_27 N_CLK_3 2.40257e-19
cc_84 N_4_9 N_CLK_3 1.05993e-18
cc_85 N_4_8 N_CLK_3 1.12714e-18
cc_86 N_4_33 N_CLK_3 2.93586e-19
cc_87 N_4_21 N_CLK_3 1.10378e-17
cc_88 N_4_22 N_CLK_3 1.10339e-17
cc_89 N_4_32 N_CLK_3 6.03004e-19
cc_90 N_4_31 N_CLK_3 6.84059e-19
cc_91 N_4_1 N_CLK_5 7.85167e-19
cc_92 N_4_30 N_CLK_7 8.63219e-19
cc_93 N_4_32 N_CLK_1 8.80698e-19
cc_94 N_4_31 N_CLK_8 1.34256e-18
cc_95 N_4_36 N_CLK_5 1.56473e-18
cc_96 N_4_28 N_CLK_6 1.83012e-18
cc_97 N_4_32 N_CLK_6 2.02601e-18
cc_98 N_4_30 N_CLK_4 2.13502e-18
cc_99 N_4_26 N_CLK_5 2.45511e-18
cc_100 N_4_24 N_CLK_5 2.50974e-18
cc_101 N_4_32 N_CLK_4 3.18913e-18
cc_102 N_4_1 N_CLK_1 3.2742e-18
cc_103 N_4_16 N_CLK_3 3.54738e-17
x_PM_DFFLQx4_ASAP7_75t_R%6 vss N_M3_g N_M21_g N_M8_g N_M24_g N_M1_d N_M18_d N_6_19 N_6_5 N_6_6 N_6_18 N_6_17 N_6_14 N_6_12 N_6_16 N_6_13 N_6_22 N_6_11 N_6_2 N_6_21 N_6_20 N_6_1 N_6_15 PM_DFFLQx4_ASAP7_75t_R%6
cc_104 N_6_19 N_CLK_7 1.43281e-19
cc_105 N_6_5 N_CLK_7 4.66899e-19
cc_106 N_6_6 N_CLK_7 1.9453e-19
cc_107 N_6_18 N_CLK_7 1.17928e-18
cc_108 N_6_17 N_CLK_7 2.22765e-18
cc_109 N_6_14 N_4_8 9.35086e-20
cc_110 N_6_14 N_4_31 5.20113e-20
cc_111 N_6_14 N_4_1 5.35581e-20
cc_112 N_6_14 N_4_9 5.41537e-20
cc_113 N_6_18 N_4_24 5.83114e-20
cc_114 N_6_5 N_4_28 7.46344e-20
cc_115 N_6_5 N_4_16 7.65077e-19
cc_116 N_6_17 N_4_30 1.48448e-19
cc_117 N_6_12 N_4_4 1.90372e-19
cc_118 N_6_16 N_4_26 2.29425e-19
cc_119 N_6_12 N_4_5 2.44854e-19
cc_120 N_6_18 N_4_26 4.61521e-18
cc_121 N_6_13 N_4_16 1.10842e-17
cc_122 N_6_22 N_4_35 8.86896e-19
cc_123 N_6_5 N_4_1 3.98553e-19
cc_124 N_6_6 N_4_26 4.2788e-19
cc_125 N_6_11 N_4_3 4.69405e-19
cc_126 N_6_2 N_4_10 2.44952e-18
cc_127 N_6_21 N_4_10 5.0147e-19
cc_128 N_6_22 N_4_34 5.14487e-19
cc_129 N_6_17 N_4_27 5.5977e-19
cc_130 N_6_20 N_4_36 5.61126e-19
cc_131 N_6_19 N_4_36 6.9675e-19
cc_132 N_6_5 N_4_32 8.49161e-19
cc_133 N_6_1 N_4_2 2.44003e-18
cc_134 N_6_19 N_4_33 9.75834e-19
cc_135 N_6_6 N_4_16 1.11465e-18
cc_136 N_6_20 N_4_34 3.05483e-18
cc_137 N_6_11 N_4_18 3.30642e-18
cc_138 N_6_19 N_4_27 3.43117e-18
cc_139 N_6_12 N_4_10 3.75614e-18
cc_140 N_6_12 N_4_20 5.52826e-18
cc_141 N_6_11 N_4_17 6.83922e-18
cc_142 N_6_12 N_4_19 1.71396e-17
cc_143 N_6_22 N_4_36 2.53229e-17
cc_144 N_6_14 N_4_16 3.91787e-17
cc_145 N_6_16 N_D_5 1.02181e-18
cc_146 N_6_22 N_D_6 1.116e-18
cc_147 N_6_15 N_D_4 1.26396e-18
cc_148 N_6_19 N_D_6 8.10225e-18
x_PM_DFFLQx4_ASAP7_75t_R%7 vss N_M5_g N_M22_g N_M6_d N_M7_s N_M23_d N_M24_s N_7_3 N_7_1 N_7_4 N_7_12 N_7_13 N_7_17 N_7_19 N_7_11 N_7_10 N_7_18 N_7_14 N_7_16 PM_DFFLQx4_ASAP7_75t_R%7
cc_149 N_7_3 N_4_3 1.04964e-19
cc_150 N_7_3 N_4_35 2.48954e-19
cc_151 N_7_3 N_4_10 3.37308e-19
cc_152 N_7_1 N_4_18 6.94141e-19
cc_153 N_7_4 N_4_10 6.52176e-18
cc_154 N_7_12 N_4_19 7.63052e-18
cc_155 N_7_13 N_4_19 7.66482e-18
cc_156 N_7_17 N_4_35 3.42067e-19
cc_157 N_7_17 N_4_10 4.79534e-19
cc_158 N_7_4 N_4_4 8.71237e-19
cc_159 N_7_19 N_4_10 1.63986e-18
cc_160 N_7_4 N_4_19 2.29355e-18
cc_161 N_7_11 N_4_19 6.29449e-18
cc_162 N_7_10 N_4_18 1.371e-17
cc_163 N_7_3 N_4_19 2.91213e-17
cc_164 N_7_13 N_6_21 1.54464e-19
cc_165 N_7_13 N_6_22 2.13192e-19
cc_166 N_7_19 N_6_2 5.61187e-19
cc_167 N_7_18 N_6_21 2.55642e-19
cc_168 N_7_19 N_6_21 4.53428e-18
cc_169 N_7_14 N_6_21 7.51376e-19
cc_170 N_7_16 N_6_22 2.72402e-18
cc_171 N_7_13 N_6_12 1.55769e-17
x_PM_DFFLQx4_ASAP7_75t_R%9 vss N_M9_g N_M26_g N_M10_d N_M27_d N_9_9 N_9_14 N_9_18 N_9_4 N_9_3 N_9_1 N_9_17 N_9_12 N_9_15 N_9_16 N_9_11 N_9_10 PM_DFFLQx4_ASAP7_75t_R%9
cc_172 N_9_9 N_4_10 2.07783e-19
cc_173 N_9_9 N_4_5 4.10438e-19
cc_174 N_9_9 N_4_20 1.28917e-17
x_PM_DFFLQx4_ASAP7_75t_R%11 vss N_M13_g N_M30_g N_M14_g N_M31_g N_M15_g N_M32_g N_M16_g N_M33_g N_M11_d N_M12_d N_M28_d N_M29_d N_11_14 N_11_18 N_11_19 N_11_20 N_11_21 N_11_4 N_11_13 N_11_9 N_11_3 N_11_1 N_11_10 N_11_15 N_11_17 N_11_11 N_11_22 N_11_12 PM_DFFLQx4_ASAP7_75t_R%11
cc_175 N_11_14 N_10_13 5.91183e-17
cc_176 N_11_14 N_10_2 6.14197e-18
cc_177 N_11_14 N_10_28 3.3503e-19
cc_178 N_11_18 N_10_28 4.43201e-19
cc_179 N_11_19 N_10_28 4.75936e-19
cc_180 N_11_20 N_10_2 4.82763e-19
cc_181 N_11_21 N_10_2 5.88306e-19
cc_182 N_11_4 N_10_2 6.29649e-19
cc_183 N_11_19 N_10_29 6.99516e-19
cc_184 N_11_13 N_10_13 1.14744e-17
cc_185 N_11_4 N_10_28 1.15414e-18
cc_186 N_11_9 N_10_13 1.75093e-18
cc_187 N_11_3 N_10_13 1.75098e-18
cc_188 N_11_4 N_10_13 1.90878e-18
cc_189 N_11_13 N_10_12 1.8837e-17
cc_190 N_11_14 N_10_12 4.96111e-17
x_PM_DFFLQx4_ASAP7_75t_R%15 vss N_M8_d N_M9_s N_15_1 N_15_5 N_15_4 PM_DFFLQx4_ASAP7_75t_R%15
cc_191 N_15_1 N_4_20 6.99534e-19
cc_192 N_15_5 N_4_20 6.67193e-18
cc_193 N_15_4 N_4_20 2.57324e-17
cc_194 N_15_4 N_6_12 1.48658e-17
cc_195 N_15_1 N_9_9 8.86654e-19
cc_196 N_15_5 N_9_9 1.49494e-17
cc_197 N_15_1 N_10_14 3.19165e-19
cc_198 N_15_1 N_10_21 4.17678e-19
cc_199 N_15_1 N_10_22 5.46458e-19
cc_200 N_15_4 N_10_5 5.57441e-19
cc_201 N_15_1 N_10_17 2.37587e-18
x_PM_DFFLQx4_ASAP7_75t_R%10 vss N_M10_g N_M27_g N_M24_d N_M25_s N_M11_g N_M28_g N_M12_g N_M29_g N_M7_d N_M8_s N_10_18 N_10_16 N_10_6 N_10_14 N_10_24 N_10_22 N_10_23 N_10_15 N_10_5 N_10_21 N_10_2 N_10_19 N_10_27 N_10_20 N_10_28 N_10_26 N_10_11 N_10_1 N_10_17 N_10_25 N_10_29 N_10_13 N_10_12 PM_DFFLQx4_ASAP7_75t_R%10
cc_202 N_10_18 N_4_10 1.94235e-19
cc_203 N_10_16 N_4_10 2.05714e-19
cc_204 N_10_6 N_4_10 2.09205e-19
cc_205 N_10_14 N_4_19 6.57233e-18
cc_206 N_10_24 N_4_5 3.58043e-19
cc_207 N_10_22 N_4_10 4.79195e-19
cc_208 N_10_23 N_4_10 5.64991e-19
cc_209 N_10_6 N_4_20 9.29901e-19
cc_210 N_10_15 N_4_5 1.31971e-18
cc_211 N_10_15 N_4_10 2.11574e-18
cc_212 N_10_5 N_4_19 9.46297e-18
cc_213 N_10_15 N_4_20 1.66976e-17
cc_214 N_10_5 N_6_22 1.16286e-19
cc_215 N_10_24 N_6_21 1.28191e-19
cc_216 N_10_6 N_6_12 1.36627e-19
cc_217 N_10_15 N_6_12 6.44126e-18
cc_218 N_10_14 N_6_12 6.54164e-18
cc_219 N_10_16 N_6_21 3.72398e-19
cc_220 N_10_22 N_6_21 4.14507e-18
cc_221 N_10_23 N_6_21 5.02311e-19
cc_222 N_10_5 N_6_2 5.06838e-19
cc_223 N_10_18 N_6_21 5.10042e-19
cc_224 N_10_22 N_6_2 5.28325e-19
cc_225 N_10_21 N_6_21 5.9559e-19
cc_226 N_10_21 N_6_22 1.00761e-18
cc_227 N_10_5 N_6_12 1.87773e-17
cc_228 N_10_16 N_7_3 1.87116e-19
cc_229 N_10_15 N_7_3 4.3998e-19
cc_230 N_10_14 N_7_11 4.77045e-19
cc_231 N_10_16 N_7_4 2.63775e-19
cc_232 N_10_6 N_7_4 7.11693e-19
cc_233 N_10_16 N_7_19 5.65186e-19
cc_234 N_10_15 N_7_4 5.74823e-19
cc_235 N_10_21 N_7_18 5.96151e-19
cc_236 N_10_21 N_7_14 1.52352e-18
cc_237 N_10_5 N_7_3 3.50541e-18
cc_238 N_10_2 N_9_9 1.77797e-19
cc_239 N_10_19 N_9_9 2.12886e-19
cc_240 N_10_27 N_9_9 2.29167e-19
cc_241 N_10_20 N_9_14 2.38481e-19
cc_242 N_10_28 N_9_18 6.13256e-18
cc_243 N_10_2 N_9_18 3.66746e-19
cc_244 N_10_26 N_9_4 3.72271e-19
cc_245 N_10_20 N_9_18 1.27277e-18
cc_246 N_10_11 N_9_3 3.96596e-19
cc_247 N_10_11 N_9_4 5.38516e-19
cc_248 N_10_1 N_9_1 6.06584e-19
cc_249 N_10_26 N_9_17 6.89645e-19
cc_250 N_10_17 N_9_12 7.91346e-19
cc_251 N_10_25 N_9_15 8.31811e-19
cc_252 N_10_22 N_9_1 9.7353e-19
cc_253 N_10_1 N_9_9 1.09115e-18
cc_254 N_10_27 N_9_16 1.12138e-18
cc_255 N_10_11 N_9_1 1.18356e-18
cc_256 N_10_20 N_9_17 1.20374e-18
cc_257 N_10_27 N_9_18 1.35282e-18
cc_258 N_10_24 N_9_15 1.4095e-18
cc_259 N_10_29 N_9_18 1.77276e-18
cc_260 N_10_11 N_9_11 6.55455e-18
cc_261 N_10_11 N_9_10 6.5307e-18
cc_262 N_10_22 N_9_15 4.57643e-18
cc_263 N_10_11 N_9_9 3.07605e-17
x_PM_DFFLQx4_ASAP7_75t_R%13 vss N_M2_d N_M3_s N_13_4 N_13_5 N_13_1 PM_DFFLQx4_ASAP7_75t_R%13
cc_264 N_13_4 N_4_34 1.83325e-19
cc_265 N_13_4 N_4_2 1.93951e-18
cc_266 N_13_4 N_4_17 7.21698e-17
cc_267 N_13_4 N_D_6 7.05735e-19
cc_268 N_13_4 N_D_3 3.56698e-17
cc_269 N_13_5 N_6_20 2.77373e-19
cc_270 N_13_5 N_6_1 6.25669e-19
cc_271 N_13_5 N_6_11 3.42422e-17
cc_272 N_13_1 N_8_11 5.86211e-19
cc_273 N_13_1 N_8_4 1.06466e-18
cc_274 N_13_1 N_8_10 2.60605e-18
x_PM_DFFLQx4_ASAP7_75t_R%Q vss Q N_M13_d N_M14_d N_M15_d N_M16_d N_M32_d N_M33_d N_M30_d N_M31_d N_Q_16 N_Q_3 N_Q_2 N_Q_4 N_Q_1 N_Q_18 N_Q_17 N_Q_14 N_Q_13 N_Q_15 PM_DFFLQx4_ASAP7_75t_R%Q
cc_275 N_Q_16 N_11_1 1.07167e-17
cc_276 N_Q_16 N_11_21 6.07748e-19
cc_277 N_Q_16 N_11_20 6.08063e-19
cc_278 N_Q_16 N_11_10 1.6379e-18
cc_279 N_Q_16 N_11_15 9.81293e-19
cc_280 N_Q_16 N_11_17 9.90233e-19
cc_281 N_Q_3 N_11_11 1.5716e-18
cc_282 N_Q_2 N_11_22 1.61993e-18
cc_283 N_Q_4 N_11_11 1.66384e-18
cc_284 N_Q_1 N_11_10 2.00608e-18
cc_285 N_Q_2 N_11_10 2.07915e-18
cc_286 N_Q_18 N_11_21 2.29514e-18
cc_287 N_Q_17 N_11_20 2.33414e-18
cc_288 N_Q_14 N_11_12 1.02799e-17
cc_289 N_Q_13 N_11_10 1.80597e-17
cc_290 N_Q_14 N_11_11 5.42992e-17
cc_291 N_Q_16 N_11_11 1.82403e-17
cc_292 N_Q_15 N_11_9 1.82531e-17
cc_293 N_Q_13 N_11_9 4.62247e-17
cc_294 N_Q_15 N_11_10 4.63766e-17
cc_295 N_Q_16 N_11_12 4.96881e-17
.ends
