# Igra characterisation, asap7_L_TT

- kit: ASAP7 L flavour, TT corner, extracted netlist (asap7sc7p5t_28_L.sp)
- conditions: 25 C, 0.7 V (nominal and operating conditions of asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1158
- answered from cache: 0
- ngspice solve time (s): 700.5
- Newton iterations per time point: 2.71
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 191.4
- jobs: 4
- stage wall times (s): recognise 1.3, confirm 24.0, capacitance 11.2, delay tables 154.5
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 4.1 % | 14.1 % |
| cell_rise | 17 | 4.4 % | 31.3 % |
| fall_capacitance | 19 | 2.5 % | 3.8 % |
| fall_transition | 18 | 3.0 % | 6.0 % |
| rise_capacitance | 19 | 1.4 % | 3.7 % |
| rise_transition | 17 | 2.0 % | 18.1 % |

Error per grid point, all tables of each kind:

```
cell_fall (882 points)
      0–2 % | ##                                       48
      2–5 % | ###########################              595
     5–10 % | ##########                               222
    10–20 % | #                                        17
    20–50 % |                                          0
     ≥ 50 % |                                          0
cell_rise (833 points)
      0–2 % | ##                                       43
      2–5 % | #########################                514
     5–10 % | ##########                               205
    10–20 % | ###                                      59
    20–50 % | #                                        12
     ≥ 50 % |                                          0
fall_capacitance (19 points)
      0–2 % | #################                        8
      2–5 % | #######################                  11
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % | ###                                      63
      2–5 % | #####################################    805
     5–10 % | #                                        14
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
      0–2 % | ###################                      399
      2–5 % | ###################                      406
     5–10 % | #                                        12
    10–20 % | #                                        16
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
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.4 % | 10.9 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.4 % | 3.1 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.3 % | 12.1 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.8 % | 5.1 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.4 % | 5.7 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.3 % | 4.8 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 4.2 % | 4.4 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 3.4 % | 4.2 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 4.7 % | 12.1 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 2.1 % | 2.9 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 6.4 % | 14.1 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 3.0 % | 3.8 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 4.5 % | 16.1 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 2.0 % | 2.9 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 4.0 % | 4.5 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 2.9 % | 3.8 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 3.3 % | 4.9 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.0 % | 3.2 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 4.3 % | 5.4 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 3.1 % | 3.9 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 4.1 % | 18.4 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 2.0 % | 2.9 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 3.9 % | 4.3 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 2.9 % | 3.8 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 4.1 % | 4.5 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 2.9 % | 4.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 4.0 % | 4.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 2.9 % | 4.4 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 4.9 % | 17.1 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 2.0 % | 3.8 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 4.0 % | 5.7 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 3.0 % | 5.7 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.4 % | 10.1 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.2 % | 3.2 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.4 % | 11.5 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.1 % | 5.1 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.3 % | 11.6 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.4 % | 3.4 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.6 % | 11.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.2 % | 6.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 2.1 % | 3.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 2.0 % | 3.6 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 49 | 3.8 % | 4.2 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 49 | 2.1 % | 3.9 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 147 | 11.3 % | 31.3 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 147 | 7.2 % | 18.1 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 4.2 % | 14.8 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.8 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 4.1 % | 14.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.7 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 49 | 4.9 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 49 | 2.0 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 147 | 4.9 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 147 | 2.0 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.5 % | 4.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.9 % | 4.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.7 % | 4.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 3.0 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 3.5 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.9 % | 4.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 3.6 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 2.9 % | 4.3 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 49 | 4.7 % | 5.4 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 49 | 3.2 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 49 | 4.7 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 49 | 3.1 % | 4.2 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 294 | 4.7 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 294 | 3.1 % | 4.2 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.1 % | 0.1 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.3 % | 0.3 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.1 % | 0.1 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 0.3 % | 0.3 % |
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
