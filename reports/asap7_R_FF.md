# Igra characterisation, asap7_R_FF

- kit: ASAP7 R flavour, FF corner, extracted netlist (asap7sc7p5t_28_R.sp)
- conditions: 0 C, 0.77 V (nominal and operating conditions of asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1158
- answered from cache: 0
- ngspice solve time (s): 904.5
- Newton iterations per time point: 2.74
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 168.9
- jobs: 6
- stage wall times (s): recognise 0.9, confirm 19.5, capacitance 7.5, delay tables 140.6
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 3.9 % | 12.9 % |
| cell_rise | 17 | 4.0 % | 29.7 % |
| fall_capacitance | 19 | 2.5 % | 3.7 % |
| fall_transition | 18 | 2.5 % | 5.5 % |
| rise_capacitance | 19 | 1.4 % | 4.1 % |
| rise_transition | 17 | 1.8 % | 15.9 % |

Error per grid point, all tables of each kind:

```
cell_fall (882 points)
      0–2 % | #                                        12
      2–5 % | ################################         716
     5–10 % | ######                                   143
    10–20 % |                                          11
    20–50 % |                                          0
     ≥ 50 % |                                          0
cell_rise (833 points)
      0–2 % | #                                        31
      2–5 % | ###########################              564
     5–10 % | ########                                 175
    10–20 % | ##                                       52
    20–50 % | #                                        11
     ≥ 50 % |                                          0
fall_capacitance (19 points)
      0–2 % | #################                        8
      2–5 % | #######################                  11
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % | ####                                     98
      2–5 % | ###################################      781
     5–10 % |                                          3
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (19 points)
      0–2 % | #######################                  11
      2–5 % | #################                        8
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (833 points)
      0–2 % | #######################                  486
      2–5 % | ###############                          319
     5–10 % | #                                        11
    10–20 % | #                                        17
    20–50 % |                                          0
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 9 | 50.0 % | 65.7 % |
| cell_rise | 8 | 46.1 % | 63.3 % |
| fall_capacitance | 4 | 48.4 % | 54.7 % |
| fall_transition | 9 | 36.8 % | 56.3 % |
| rise_capacitance | 4 | 48.4 % | 55.1 % |
| rise_transition | 8 | 36.9 % | 56.1 % |

Error per grid point, all tables of each kind:

```
cell_fall (441 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ####################                     218
     ≥ 50 % | ####################                     223
cell_rise (392 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ##############################           294
     ≥ 50 % | ##########                               98
fall_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ####################                     2
     ≥ 50 % | ####################                     2
fall_transition (441 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | #################################        367
     ≥ 50 % | #######                                  74
rise_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ####################                     2
     ≥ 50 % | ####################                     2
rise_transition (392 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | #####################################    359
     ≥ 50 % | ###                                      33
```

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.0 % | 10.4 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.9 % | 2.5 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.5 % | 10.8 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.4 % | 4.4 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.3 % | 5.0 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.6 % | 3.9 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 3.9 % | 4.3 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.7 % | 3.5 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 4.6 % | 11.0 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 1.6 % | 2.5 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 5.9 % | 12.9 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 2.4 % | 3.0 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 3.6 % | 13.4 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 1.8 % | 3.4 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 3.4 % | 4.2 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 2.5 % | 3.1 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 4.1 % | 4.1 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 3.7 % | 5.1 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.8 % | 2.6 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 4.2 % | 5.0 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.5 % | 3.3 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 1.5 % | 2.6 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 3.3 % | 4.2 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 2.5 % | 3.4 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 3.7 % | 4.5 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 2.3 % | 3.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 3.7 % | 4.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 2.6 % | 4.1 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 4.5 % | 15.0 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 1.6 % | 3.9 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 3.8 % | 6.0 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 2.8 % | 5.5 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.1 % | 9.7 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.3 % | 2.9 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 10.4 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.5 % | 4.4 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.0 % | 10.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.1 % | 2.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.8 % | 10.7 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.7 % | 5.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 2.7 % | 3.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 1.8 % | 3.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 2.7 % | 3.4 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 1.9 % | 3.0 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 49 | 3.1 % | 4.4 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 49 | 1.8 % | 3.0 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 147 | 12.9 % | 29.7 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 147 | 7.1 % | 15.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 3.4 % | 13.1 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.8 % | 2.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 3.4 % | 12.7 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.6 % | 2.7 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 49 | 4.4 % | 11.8 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 49 | 1.8 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 147 | 4.4 % | 11.8 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 147 | 1.8 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.5 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 2.6 % | 3.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 2.9 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.4 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 2.5 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 49 | 4.3 % | 4.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 49 | 2.7 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 49 | 4.2 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 49 | 2.4 % | 3.2 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 294 | 4.2 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 294 | 2.4 % | 3.2 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 55.9 % | 63.3 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 40.4 % | 56.1 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 53.3 % | 59.9 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 40.6 % | 56.1 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | cell_fall | 7×7 | 49 | 50.0 % | 58.3 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | fall_transition | 7×7 | 49 | 35.0 % | 54.3 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | cell_fall | 7×7 | 49 | 50.0 % | 58.3 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | fall_transition | 7×7 | 49 | 35.1 % | 54.2 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 49 | 56.0 % | 65.7 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 49 | 37.5 % | 56.3 % |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 147 | 51.6 % | 63.0 % |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 147 | 37.5 % | 56.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | 44.7 % | 53.1 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | 36.8 % | 49.9 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | 44.4 % | 53.9 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | 35.7 % | 50.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | 44.5 % | 52.7 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | 36.7 % | 49.9 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | 44.2 % | 53.5 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | 35.6 % | 50.4 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 49 | 47.5 % | 56.9 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 49 | 39.0 % | 52.9 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 49 | 47.6 % | 57.7 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 49 | 37.0 % | 54.0 % |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 294 | 47.5 % | 56.9 % |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 294 | 39.0 % | 52.9 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | 46.3 % | 59.1 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | 34.6 % | 53.9 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | 45.9 % | 59.1 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | 34.5 % | 53.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 49 | 49.7 % | 62.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 49 | 36.8 % | 56.0 % |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 147 | 49.7 % | 62.4 % |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 147 | 36.8 % | 56.0 % |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | 45.5 % | 45.5 % |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | 45.7 % | 45.7 % |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | 33.5 % | 33.5 % |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | 33.9 % | 33.9 % |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | 51.3 % | 51.3 % |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | 51.2 % | 51.2 % |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | 55.1 % | 55.1 % |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | 54.7 % | 54.7 % |
