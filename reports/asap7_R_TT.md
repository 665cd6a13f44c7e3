# Igra characterisation, asap7_R_TT

- kit: ASAP7 R flavour, TT corner, extracted netlist (asap7sc7p5t_28_R.sp)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 2386
- answered from cache: 0
- ngspice solve time (s): 1109.1
- wall time (s): 185.5
- jobs: 8
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events), INVx1 (2 events), BUFx2 (2 events), NAND2xp5 (4 events), NOR2xp33 (4 events), AND2x2 (4 events), OR2x2 (4 events), XOR2xp5 (8 events), XNOR2xp5 (8 events), AOI21xp5 (6 events), OAI21xp5 (6 events), TIEHIx1 (0 events), TIELOx1 (0 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (AND2x2, AOI21xp5, BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, INVx1, NAND2xp5, NOR2xp33, OAI21xp5, OR2x2, SDFHx2, XNOR2xp5, XOR2xp5)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 42 | 5.5 % | 28.6 % |
| cell_rise | 41 | 4.4 % | 27.5 % |
| fall_capacitance | 39 | 2.2 % | 14.7 % |
| fall_transition | 42 | 4.1 % | 13.7 % |
| rise_capacitance | 39 | 1.6 % | 15.4 % |
| rise_transition | 41 | 2.5 % | 32.4 % |

Error per grid point, all tables of each kind:

```
cell_fall (2058 points)
      0–2 % |                                          9
      2–5 % | ########                                 417
     5–10 % | #############################            1489
    10–20 % | ###                                      133
    20–50 % |                                          10
     ≥ 50 % |                                          0
cell_rise (2009 points)
      0–2 % |                                          16
      2–5 % | ##########################               1300
     5–10 % | ###########                              541
    10–20 % | ###                                      133
    20–50 % |                                          19
     ≥ 50 % |                                          0
fall_capacitance (39 points)
      0–2 % | ##################                       18
      2–5 % | ###################                      19
     5–10 % | #                                        1
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (2058 points)
      0–2 % | #                                        77
      2–5 % | ##################################       1769
     5–10 % | ####                                     209
    10–20 % |                                          3
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (39 points)
      0–2 % | #########################                24
      2–5 % | #############                            13
     5–10 % | #                                        1
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (2009 points)
      0–2 % | #####                                    258
      2–5 % | #################################        1676
     5–10 % | #                                        27
    10–20 % |                                          19
    20–50 % | #                                        29
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 9 | 33.5 % | 50.1 % |
| cell_rise | 8 | 24.4 % | 52.0 % |
| fall_capacitance | 4 | 56.9 % | 62.3 % |
| fall_transition | 9 | 13.1 % | 39.6 % |
| rise_capacitance | 4 | 56.9 % | 62.5 % |
| rise_transition | 8 | 6.7 % | 37.8 % |

Error per grid point, all tables of each kind:

```
cell_fall (441 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % | #                                        12
    10–20 % | ########                                 88
    20–50 % | ###############################          339
     ≥ 50 % |                                          2
cell_rise (392 points)
      0–2 % |                                          0
      2–5 % | ##                                       21
     5–10 % | #####                                    51
    10–20 % | #######                                  67
    20–50 % | ##########################               251
     ≥ 50 % |                                          2
fall_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ##########                               1
     ≥ 50 % | ##############################           3
fall_transition (441 points)
      0–2 % | #########                                101
      2–5 % | #####                                    53
     5–10 % | #####                                    51
    10–20 % | #######                                  75
    20–50 % | ###############                          161
     ≥ 50 % |                                          0
rise_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ##########                               1
     ≥ 50 % | ##############################           3
rise_transition (392 points)
      0–2 % | #############                            128
      2–5 % | ####                                     41
     5–10 % | ####                                     43
    10–20 % | #######                                  67
    20–50 % | ############                             113
     ≥ 50 % |                                          0
```

## Off-grid check: 20 points no table saw

Direct ngspice run against OpenSTA's interpolation of the written Liberty (report_dcalc). Worst error: fall delay 1.08 %, fall transition 1.09 %, rise delay 1.85 %, rise transition 1.22 %

| cell | arc | slew | load | worst error |
|---|---|---|---|---|
| DHLx2 | CLK->Q | 31.1 | 32.7 | 0.23 % |
| AND2x2 | A->Y | 68.2 | 64.8 | 0.24 % |
| AND2x2 | B->Y | 172 | 2.78 | 0.86 % |
| ASYNC_DFFHx1 | CLK->QN | 6.47 | 29.7 | 0.05 % |
| DFFLQx4 | CLK->Q | 34.4 | 101 | 0.08 % |
| OAI21xp5 | B->Y | 318 | 1.99 | 1.08 % |
| BUFx2 | A->Y | 5.73 | 22.2 | 0.14 % |
| NOR2xp33 | A->Y | 55.1 | 21.8 | 0.01 % |
| AOI21xp5 | A2->Y | 21 | 0.665 | 0.70 % |
| AND2x2 | B->Y | 11.2 | 25.9 | 0.08 % |
| OAI21xp5 | B->Y | 98.2 | 8.31 | 1.85 % |
| DFFLQx4 | CLK->Q | 7.88 | 20 | 1.09 % |
| AOI21xp5 | A2->Y | 12.2 | 3.11 | 0.66 % |
| NAND2xp5 | B->Y | 7.63 | 11 | 0.08 % |
| DFFLQx4 | CLK->Q | 52.8 | 68.7 | 0.28 % |
| AOI21xp5 | A2->Y | 10.2 | 10.9 | 0.08 % |
| NAND2xp5 | A->Y | 8.91 | 0.386 | 1.01 % |
| DLLx1 | D->Q | 9.29 | 4.29 | 1.22 % |
| DLLx1 | D->Q | 31.8 | 22.6 | 0.15 % |
| AND2x2 | B->Y | 32 | 13.3 | 0.47 % |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.1 % | 11.1 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.8 % | 5.0 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.8 % | 11.8 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.7 % | 6.6 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.8 % | 2.8 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 5.6 % | 6.5 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.4 % | 5.0 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 5.5 % | 5.7 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.3 % | 5.6 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 5.5 % | 11.8 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 2.4 % | 4.1 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 7.1 % | 13.3 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 4.1 % | 5.4 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 4.3 % | 13.3 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 2.5 % | 4.4 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 4.8 % | 5.3 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.3 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 4.8 % | 4.8 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 4.9 % | 4.9 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.7 % | 6.0 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.5 % | 4.4 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 5.6 % | 6.3 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.2 % | 5.7 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 4.2 % | 14.1 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 2.5 % | 4.3 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 4.7 % | 5.2 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.6 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 4.5 % | 4.5 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 4.0 % | 4.0 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 5.1 % | 5.4 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 4.2 % | 5.3 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 5.0 % | 5.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 4.2 % | 5.9 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 5.6 % | 15.2 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 2.8 % | 5.1 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 5.2 % | 6.9 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 4.2 % | 7.6 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.3 % | 10.6 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 3.0 % | 4.7 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 7.0 % | 11.3 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.5 % | 6.1 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 6.2 % | 11.7 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 3.2 % | 4.6 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 7.5 % | 11.5 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.9 % | 7.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 4.0 % | 4.7 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 2.5 % | 4.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 4.0 % | 4.7 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 2.6 % | 4.4 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 49 | 4.4 % | 5.1 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 49 | 2.9 % | 5.0 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 147 | 4.4 % | 5.1 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 147 | 2.9 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 4.4 % | 12.6 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 2.7 % | 4.6 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 4.4 % | 12.5 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 2.4 % | 4.5 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 49 | 5.6 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 49 | 2.7 % | 4.6 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 147 | 5.6 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 147 | 2.7 % | 4.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 4.1 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 4.0 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 4.4 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 4.1 % | 5.2 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 4.2 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 4.0 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 4.3 % | 5.1 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 4.1 % | 5.2 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 49 | 5.4 % | 6.1 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 49 | 4.2 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 49 | 5.5 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 49 | 4.0 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 294 | 5.5 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 294 | 4.0 % | 5.0 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 38.6 % | 52.0 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 13.0 % | 37.8 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 35.5 % | 46.1 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 18.0 % | 38.4 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | cell_fall | 7×7 | 49 | 32.3 % | 44.8 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | fall_transition | 7×7 | 49 | 9.9 % | 37.3 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | cell_fall | 7×7 | 49 | 32.3 % | 44.8 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | fall_transition | 7×7 | 49 | 10.1 % | 37.1 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 49 | 38.8 % | 50.1 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 49 | 13.5 % | 39.6 % |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 147 | 33.5 % | 50.1 % |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 147 | 13.5 % | 39.6 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | 22.2 % | 38.9 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | 6.6 % | 31.4 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | 21.7 % | 40.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | 4.4 % | 30.7 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | 22.0 % | 38.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | 6.8 % | 32.1 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | 21.3 % | 39.7 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | 4.4 % | 30.2 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 49 | 27.4 % | 43.6 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 49 | 10.4 % | 33.4 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 49 | 26.5 % | 45.1 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 49 | 6.6 % | 34.4 % |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 294 | 27.4 % | 43.6 % |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 294 | 10.4 % | 33.4 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | 29.8 % | 44.8 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | 9.6 % | 37.3 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | 29.1 % | 44.8 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | 9.6 % | 37.4 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 49 | 33.7 % | 48.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 49 | 13.1 % | 39.6 % |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 147 | 33.7 % | 48.8 % |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 147 | 13.1 % | 39.6 % |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | 54.3 % | 54.3 % |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | 54.4 % | 54.4 % |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | 44.5 % | 44.5 % |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | 44.9 % | 44.9 % |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | 59.4 % | 59.4 % |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | 59.4 % | 59.4 % |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | 62.5 % | 62.5 % |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | 62.3 % | 62.3 % |
| INVx1 | A->Y combinational | cell_rise | 7×7 | 49 | 3.6 % | 5.1 % |
| INVx1 | A->Y combinational | rise_transition | 7×7 | 49 | 2.2 % | 5.3 % |
| INVx1 | A->Y combinational | cell_fall | 7×7 | 49 | 6.6 % | 22.0 % |
| INVx1 | A->Y combinational | fall_transition | 7×7 | 49 | 4.0 % | 6.0 % |
| INVx1 | pin A | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| INVx1 | pin A | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| BUFx2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.3 % | 14.4 % |
| BUFx2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 5.5 % |
| BUFx2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 5.8 % |
| BUFx2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.8 % |
| BUFx2 | pin A | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| BUFx2 | pin A | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| NAND2xp5 | A->Y combinational | cell_rise | 7×7 | 49 | 3.4 % | 4.4 % |
| NAND2xp5 | A->Y combinational | rise_transition | 7×7 | 49 | 2.1 % | 3.9 % |
| NAND2xp5 | A->Y combinational | cell_fall | 7×7 | 49 | 6.6 % | 28.6 % |
| NAND2xp5 | A->Y combinational | fall_transition | 7×7 | 49 | 4.4 % | 5.4 % |
| NAND2xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 3.5 % | 5.2 % |
| NAND2xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 2.2 % | 4.7 % |
| NAND2xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 6.9 % | 22.3 % |
| NAND2xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 3.6 % | 5.0 % |
| NAND2xp5 | pin A | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| NAND2xp5 | pin A | fall_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| NAND2xp5 | pin B | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| NAND2xp5 | pin B | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| NOR2xp33 | A->Y combinational | cell_rise | 7×7 | 49 | 3.3 % | 5.4 % |
| NOR2xp33 | A->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 5.1 % |
| NOR2xp33 | A->Y combinational | cell_fall | 7×7 | 49 | 5.9 % | 14.1 % |
| NOR2xp33 | A->Y combinational | fall_transition | 7×7 | 49 | 4.0 % | 5.5 % |
| NOR2xp33 | B->Y combinational | cell_rise | 7×7 | 49 | 4.0 % | 5.9 % |
| NOR2xp33 | B->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 4.6 % |
| NOR2xp33 | B->Y combinational | cell_fall | 7×7 | 49 | 6.6 % | 16.2 % |
| NOR2xp33 | B->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| NOR2xp33 | pin A | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| NOR2xp33 | pin A | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| NOR2xp33 | pin B | rise_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| NOR2xp33 | pin B | fall_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| AND2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 5.6 % | 14.2 % |
| AND2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 4.9 % |
| AND2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 6.2 % |
| AND2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.9 % |
| AND2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.7 % | 16.6 % |
| AND2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 5.3 % |
| AND2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.6 % | 6.2 % |
| AND2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.5 % |
| AND2x2 | pin B | rise_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| AND2x2 | pin B | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| AND2x2 | pin A | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| AND2x2 | pin A | fall_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| OR2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 5.5 % | 13.6 % |
| OR2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 5.5 % |
| OR2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 6.1 % |
| OR2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.7 % |
| OR2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.6 % | 12.8 % |
| OR2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 5.2 % |
| OR2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.3 % | 6.2 % |
| OR2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.3 % | 5.6 % |
| OR2x2 | pin B | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| OR2x2 | pin B | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| OR2x2 | pin A | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| OR2x2 | pin A | fall_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| XOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 5.0 % | 13.5 % |
| XOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 2.5 % | 3.4 % |
| XOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 5.0 % | 5.8 % |
| XOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 4.5 % | 5.9 % |
| XOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 3.1 % | 4.3 % |
| XOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 2.3 % | 3.8 % |
| XOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 6.7 % | 20.8 % |
| XOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 4.2 % | 5.0 % |
| XOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 5.0 % | 14.5 % |
| XOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 2.3 % | 3.6 % |
| XOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 5.3 % | 6.0 % |
| XOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 4.2 % | 6.0 % |
| XOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 3.2 % | 4.5 % |
| XOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 2.5 % | 4.0 % |
| XOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 6.6 % | 16.4 % |
| XOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 3.6 % | 5.1 % |
| XOR2xp5 | pin A | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| XOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| XOR2xp5 | pin B | rise_capacitance | 1 | 1 | 15.4 % | 15.4 % |
| XOR2xp5 | pin B | fall_capacitance | 1 | 1 | 6.1 % | 6.1 % |
| XNOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 3.2 % | 4.5 % |
| XNOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 2.3 % | 3.9 % |
| XNOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 6.7 % | 21.0 % |
| XNOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 4.2 % | 5.1 % |
| XNOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 5.5 % | 18.9 % |
| XNOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 2.7 % | 4.5 % |
| XNOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 5.4 % | 5.9 % |
| XNOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 4.3 % | 5.2 % |
| XNOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 3.5 % | 4.3 % |
| XNOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 2.2 % | 3.3 % |
| XNOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 6.6 % | 24.0 % |
| XNOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 4.3 % | 5.8 % |
| XNOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 5.8 % | 16.1 % |
| XNOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 2.5 % | 4.5 % |
| XNOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 5.4 % | 5.9 % |
| XNOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 4.3 % | 5.0 % |
| XNOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| XNOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.8 % | 2.8 % |
| XNOR2xp5 | pin B | rise_capacitance | 1 | 1 | 6.8 % | 6.8 % |
| XNOR2xp5 | pin B | fall_capacitance | 1 | 1 | 14.7 % | 14.7 % |
| AOI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 3.1 % | 4.4 % |
| AOI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 3.8 % |
| AOI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 6.8 % | 22.6 % |
| AOI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 4.2 % | 4.9 % |
| AOI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 3.2 % | 4.4 % |
| AOI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 4.1 % |
| AOI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 6.8 % | 17.2 % |
| AOI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 3.7 % | 5.1 % |
| AOI21xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 18.3 % | 27.5 % |
| AOI21xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 22.6 % | 32.4 % |
| AOI21xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 13.4 % |
| AOI21xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 2.8 % | 13.7 % |
| AOI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| AOI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| AOI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 0.5 % | 0.5 % |
| AOI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| AOI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| AOI21xp5 | pin B | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| OAI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 3.3 % | 4.5 % |
| OAI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 3.9 % |
| OAI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 6.6 % | 16.8 % |
| OAI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 3.6 % | 5.1 % |
| OAI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 3.6 % | 4.6 % |
| OAI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 3.5 % |
| OAI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 7.0 % | 20.2 % |
| OAI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 3.8 % | 5.5 % |
| OAI21xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 2.7 % | 3.8 % |
| OAI21xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 1.6 % | 14.9 % |
| OAI21xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 4.7 % | 9.8 % |
| OAI21xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 7.4 % |
| OAI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| OAI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| OAI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| OAI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| OAI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| OAI21xp5 | pin B | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
