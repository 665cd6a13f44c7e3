# Igra characterisation, asap7_R_SS

- kit: ASAP7 R flavour, SS corner, extracted netlist (asap7sc7p5t_28_R.sp)
- conditions: 100 C, 0.63 V (nominal and operating conditions of asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1158
- answered from cache: 0
- ngspice solve time (s): 829.9
- Newton iterations per time point: 2.69
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 159.2
- jobs: 6
- stage wall times (s): recognise 1.1, confirm 23.3, capacitance 9.7, delay tables 124.8
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 7.6 % | 13.2 % |
| cell_rise | 17 | 6.9 % | 15.0 % |
| fall_capacitance | 19 | 3.8 % | 6.4 % |
| fall_transition | 18 | 7.0 % | 9.6 % |
| rise_capacitance | 19 | 2.7 % | 6.6 % |
| rise_transition | 17 | 4.1 % | 7.6 % |

Error per grid point, all tables of each kind:

```
cell_fall (882 points)
      0–2 % |                                          0
      2–5 % | #                                        18
     5–10 % | ######################################   827
    10–20 % | ##                                       37
    20–50 % |                                          0
     ≥ 50 % |                                          0
cell_rise (833 points)
      0–2 % |                                          0
      2–5 % | ####                                     80
     5–10 % | #################################        695
    10–20 % | ###                                      58
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_capacitance (19 points)
      0–2 % | ##                                       1
      2–5 % | ###########################              13
     5–10 % | ###########                              5
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % |                                          0
      2–5 % | #                                        17
     5–10 % | #######################################  865
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (19 points)
      0–2 % | #############                            6
      2–5 % | #######################                  11
     5–10 % | ####                                     2
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (833 points)
      0–2 % |                                          0
      2–5 % | ##########################               551
     5–10 % | ##############                           282
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 9 | 13.3 % | 40.1 % |
| cell_rise | 8 | 15.9 % | 56.6 % |
| fall_capacitance | 4 | 62.3 % | 67.0 % |
| fall_transition | 9 | 33.0 % | 55.9 % |
| rise_capacitance | 4 | 62.3 % | 67.2 % |
| rise_transition | 8 | 52.5 % | 66.5 % |

Error per grid point, all tables of each kind:

```
cell_fall (441 points)
      0–2 % | ###                                      35
      2–5 % | ###                                      38
     5–10 % | ######                                   67
    10–20 % | ###############                          168
    20–50 % | ############                             133
     ≥ 50 % |                                          0
cell_rise (392 points)
      0–2 % | ##                                       17
      2–5 % | #####                                    52
     5–10 % | ########                                 75
    10–20 % | ########                                 80
    20–50 % | ##############                           133
     ≥ 50 % | ####                                     35
fall_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % | ######################################## 4
fall_transition (441 points)
      0–2 % | ###                                      34
      2–5 % | ##                                       26
     5–10 % | ###                                      38
    10–20 % | ######                                   63
    20–50 % | ##############                           157
     ≥ 50 % | ###########                              123
rise_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % | ######################################## 4
rise_transition (392 points)
      0–2 % | #                                        7
      2–5 % | #                                        8
     5–10 % | ##                                       17
    10–20 % | #####                                    52
    20–50 % | ###########                              109
     ≥ 50 % | ####################                     199
```

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 6.8 % | 11.2 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.3 % | 6.0 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 8.9 % | 12.0 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.4 % | 8.7 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 7.3 % | 8.3 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 4.1 % | 7.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 7.6 % | 8.1 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 7.6 % | 8.4 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 5.6 % | 5.6 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 4.9 % | 4.9 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 7.2 % | 11.9 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 4.1 % | 5.6 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 9.0 % | 13.2 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 6.9 % | 8.0 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 6.3 % | 13.0 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 4.0 % | 6.0 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 6.7 % | 7.8 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 6.9 % | 7.9 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 6.6 % | 6.6 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 6.4 % | 6.4 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 6.0 % | 7.6 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 3.9 % | 5.3 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 7.8 % | 8.4 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 7.0 % | 8.1 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 6.1 % | 13.8 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 3.9 % | 5.7 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 6.5 % | 7.9 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 7.0 % | 7.9 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 5.1 % | 5.1 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 5.3 % | 5.3 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 7.0 % | 8.2 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 7.1 % | 8.3 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 6.9 % | 8.1 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 7.0 % | 8.8 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 7.0 % | 15.0 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 7.5 % | 8.6 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 7.0 % | 9.6 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 7.1 % | 10.9 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.7 % | 6.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 9.1 % | 11.8 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.1 % | 7.8 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 5.8 % | 5.8 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 4.1 % | 4.1 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 5.9 % | 5.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 8.2 % | 12.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.5 % | 6.4 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 9.5 % | 11.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.6 % | 9.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 5.8 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 3.9 % | 6.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 5.8 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 49 | 6.5 % | 7.2 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 49 | 4.6 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 147 | 6.5 % | 7.2 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 147 | 4.6 % | 7.3 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 6.9 % | 12.6 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 4.1 % | 7.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 6.9 % | 12.5 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 49 | 7.9 % | 12.3 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 49 | 4.4 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 147 | 7.9 % | 12.3 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 147 | 4.4 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 6.2 % | 7.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 6.9 % | 8.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 6.5 % | 7.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 6.9 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 6.2 % | 7.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 6.9 % | 8.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 6.3 % | 7.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 7.0 % | 7.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 49 | 7.7 % | 8.4 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 49 | 7.0 % | 8.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 49 | 7.7 % | 8.5 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 49 | 6.8 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 294 | 7.7 % | 8.5 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 294 | 6.8 % | 7.6 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 3.9 % | 3.9 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 20.7 % | 41.2 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 41.8 % | 65.8 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 13.1 % | 33.6 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 26.1 % | 55.0 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | cell_fall | 7×7 | 49 | 10.6 % | 36.4 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | fall_transition | 7×7 | 49 | 37.9 % | 55.9 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | cell_fall | 7×7 | 49 | 10.6 % | 36.4 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | fall_transition | 7×7 | 49 | 38.5 % | 55.9 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 49 | 15.3 % | 30.6 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 49 | 32.6 % | 55.4 % |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 147 | 15.1 % | 32.8 % |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 147 | 32.6 % | 55.4 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | 15.0 % | 55.6 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | 52.5 % | 66.5 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | 16.4 % | 56.5 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | 56.3 % | 66.4 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | 15.5 % | 55.7 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | 52.5 % | 66.5 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | 16.8 % | 56.6 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | 56.5 % | 66.4 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 49 | 14.1 % | 51.0 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 49 | 45.8 % | 66.1 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 49 | 16.4 % | 53.0 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 49 | 52.9 % | 66.3 % |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 294 | 14.1 % | 51.0 % |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 294 | 45.8 % | 66.1 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | 13.3 % | 40.0 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | 37.7 % | 55.8 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | 13.0 % | 40.1 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | 38.5 % | 55.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 49 | 17.4 % | 36.1 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 49 | 33.0 % | 55.3 % |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 147 | 17.4 % | 36.1 % |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 147 | 33.0 % | 55.3 % |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | 60.1 % | 60.1 % |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | 60.2 % | 60.2 % |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | 51.2 % | 51.2 % |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | 51.7 % | 51.7 % |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | 64.5 % | 64.5 % |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | 64.4 % | 64.4 % |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | 67.2 % | 67.2 % |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | 67.0 % | 67.0 % |
