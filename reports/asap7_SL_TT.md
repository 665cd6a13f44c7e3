# Igra characterisation, asap7_SL_TT

- kit: ASAP7 SL flavour, TT corner, extracted netlist (asap7sc7p5t_28_SL.sp)
- conditions: 25 C, 0.7 V (nominal and operating conditions of asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1158
- answered from cache: 0
- ngspice solve time (s): 659.2
- Newton iterations per time point: 2.72
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 180.8
- jobs: 4
- stage wall times (s): recognise 1.3, confirm 23.4, capacitance 9.6, delay tables 146.3
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 3.2 % | 15.3 % |
| cell_rise | 17 | 3.6 % | 28.4 % |
| fall_capacitance | 19 | 2.0 % | 4.1 % |
| fall_transition | 18 | 2.2 % | 10.6 % |
| rise_capacitance | 19 | 1.4 % | 2.6 % |
| rise_transition | 17 | 1.3 % | 17.4 % |

Error per grid point, all tables of each kind:

```
cell_fall (882 points)
      0–2 % | #######                                  164
      2–5 % | ##########################               581
     5–10 % | ######                                   122
    10–20 % | #                                        15
    20–50 % |                                          0
     ≥ 50 % |                                          0
cell_rise (833 points)
      0–2 % | #####                                    99
      2–5 % | ##########################               546
     5–10 % | ######                                   129
    10–20 % | ##                                       48
    20–50 % | #                                        11
     ≥ 50 % |                                          0
fall_capacitance (19 points)
      0–2 % | #####################                    10
      2–5 % | ###################                      9
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % | #############                            280
      2–5 % | ###########################              587
     5–10 % | #                                        13
    10–20 % |                                          2
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (19 points)
      0–2 % | ################################         15
      2–5 % | ########                                 4
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (833 points)
      0–2 % | ################################         672
      2–5 % | ######                                   127
     5–10 % | #                                        28
    10–20 % |                                          6
    20–50 % |                                          0
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|

Error per grid point, all tables of each kind:

```
```

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 3.6 % | 10.4 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.2 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.5 % | 12.5 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 2.9 % | 4.4 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.7 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 3.0 % | 3.3 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.1 % | 2.4 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 3.9 % | 12.4 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.6 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 5.4 % | 15.3 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 2.1 % | 2.9 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 4.2 % | 20.4 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 1.2 % | 5.2 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 3.3 % | 4.0 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 2.2 % | 6.6 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 2.2 % | 3.8 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.3 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 3.3 % | 4.3 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.2 % | 3.0 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 4.0 % | 25.6 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 1.2 % | 4.9 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 3.0 % | 4.0 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 2.2 % | 6.5 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 3.0 % | 4.0 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 2.1 % | 5.2 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 2.8 % | 3.7 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 2.1 % | 5.2 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 4.4 % | 19.8 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 1.1 % | 3.3 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 3.0 % | 4.8 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 2.1 % | 5.2 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 4.1 % | 4.1 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 3.4 % | 9.3 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.2 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 11.6 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 2.4 % | 3.6 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.3 % | 11.3 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.5 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 11.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.1 % | 4.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 2.1 % | 3.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 1.2 % | 2.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 2.2 % | 3.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 1.2 % | 2.5 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 49 | 3.1 % | 5.8 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 49 | 1.3 % | 2.7 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 147 | 7.2 % | 28.4 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 147 | 5.4 % | 17.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.2 % | 7.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.3 % | 8.3 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 49 | 3.7 % | 11.2 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 49 | 1.2 % | 6.0 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 147 | 3.7 % | 11.2 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 147 | 1.3 % | 2.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.3 % | 10.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 2.2 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.2 % | 10.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 2.2 % | 7.1 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 49 | 3.7 % | 4.6 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 49 | 2.4 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 49 | 3.7 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 49 | 2.2 % | 4.2 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 294 | 3.7 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 294 | 2.3 % | 4.2 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.6 % | 0.6 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.3 % | 0.3 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 147 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 147 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 294 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 294 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 147 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 147 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | no shipped table |  |
