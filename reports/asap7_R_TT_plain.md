# Igra characterisation, asap7_R_TT

- kit: ASAP7 R flavour, TT corner, plain netlist (asap7sc7p5t_28_R.cdl)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 2018
- answered from cache: 348
- ngspice solve time (s): 440.1
- wall time (s): 78.7
- jobs: 8
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (3 events), SDFHx2 (2 events), DFFASRHQNx1 (14 events), ASYNC_DFFHx1 (14 events), INVx1 (2 events), BUFx2 (2 events), NAND2xp5 (4 events), NOR2xp33 (4 events), AND2x2 (4 events), OR2x2 (4 events), XOR2xp5 (8 events), XNOR2xp5 (8 events), AOI21xp5 (6 events), OAI21xp5 (6 events), TIEHIx1 (0 events), TIELOx1 (0 events) (measured events in the .json)

## Against the shipped tables, plain netlists (AND2x2, AOI21xp5, ASYNC_DFFHx1, BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, INVx1, NAND2xp5, NOR2xp33, OAI21xp5, OR2x2, SDFHx2, XNOR2xp5, XOR2xp5)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 51 | 23.3 % | 53.5 % |
| cell_rise | 49 | 21.3 % | 52.0 % |
| fall_capacitance | 43 | 48.8 % | 62.3 % |
| fall_transition | 51 | 5.6 % | 49.1 % |
| rise_capacitance | 43 | 48.6 % | 62.5 % |
| rise_transition | 49 | 5.9 % | 50.8 % |

Error per grid point, all tables of each kind:

```
cell_fall (2499 points)
      0–2 % | ###                                      168
      2–5 % | ######                                   369
     5–10 % | #####                                    327
    10–20 % | #######                                  454
    20–50 % | ###################                      1176
     ≥ 50 % |                                          5
cell_rise (2401 points)
      0–2 % | #####                                    298
      2–5 % | ####                                     241
     5–10 % | #####                                    296
    10–20 % | #########                                511
    20–50 % | #################                        1050
     ≥ 50 % |                                          5
fall_capacitance (43 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ######################                   24
     ≥ 50 % | ##################                       19
fall_transition (2499 points)
      0–2 % | ############                             748
      2–5 % | #######                                  442
     5–10 % | #####                                    302
    10–20 % | #######                                  415
    20–50 % | #########                                592
     ≥ 50 % |                                          0
rise_capacitance (43 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ######################                   24
     ≥ 50 % | ##################                       19
rise_transition (2401 points)
      0–2 % | ##############                           826
      2–5 % | ######                                   331
     5–10 % | #####                                    307
    10–20 % | #######                                  423
    20–50 % | #########                                513
     ≥ 50 % |                                          1
```

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 36.2 % | 51.0 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 10.2 % | 36.1 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 34.4 % | 45.5 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 15.8 % | 40.3 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 54.2 % | 54.2 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 54.3 % | 54.3 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 44.9 % | 44.9 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 44.7 % | 44.7 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 38.1 % | 48.7 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 4.1 % | 31.7 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 36.8 % | 47.5 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.4 % | 30.2 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 54.9 % | 54.9 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 54.9 % | 54.9 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 45.0 % | 45.0 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 44.6 % | 44.6 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 32.1 % | 47.4 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 5.1 % | 27.7 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 32.9 % | 46.9 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 7.2 % | 33.3 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 19.0 % | 35.7 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 4.7 % | 27.2 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 23.2 % | 37.7 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 7.2 % | 32.0 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 54.3 % | 54.3 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 54.2 % | 54.2 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 44.8 % | 44.8 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 44.2 % | 44.2 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 25.4 % | 42.2 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 4.1 % | 30.8 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 37.7 % | 53.5 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.2 % | 33.6 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 18.8 % | 37.3 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 4.3 % | 29.2 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 23.3 % | 39.6 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 5.6 % | 33.0 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 54.5 % | 54.5 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 54.8 % | 54.8 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 45.5 % | 45.5 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 45.0 % | 45.0 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 23.4 % | 40.2 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 5.0 % | 49.1 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 49 | 19.1 % | 33.0 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 49 | 5.2 % | 28.9 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 49 | 17.7 % | 32.1 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 49 | 5.8 % | 27.2 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 98 | 19.1 % | 32.4 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 98 | 5.2 % | 28.9 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 52.4 % | 52.4 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 53.6 % | 53.6 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 49.2 % | 49.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 49.1 % | 49.1 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 50.1 % | 50.1 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 50.4 % | 50.4 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 35.8 % | 47.6 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 12.4 % | 33.1 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 34.9 % | 44.4 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 18.3 % | 38.3 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 53.3 % | 53.3 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 53.4 % | 53.4 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 39.0 % | 39.0 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 40.5 % | 40.5 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 61.0 % | 61.0 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 61.4 % | 61.4 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 43.9 % | 43.9 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 44.8 % | 44.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 36.2 % | 49.7 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 12.9 % | 36.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 36.3 % | 48.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 18.8 % | 41.6 % |
| DFFASRHQNx1 | RESETn->QN preset when !CLK * !D * SETn | cell_rise | 7×7 | 49 | 30.4 % | 44.1 % |
| DFFASRHQNx1 | RESETn->QN preset when !CLK * !D * SETn | rise_transition | 7×7 | 49 | 7.7 % | 34.6 % |
| DFFASRHQNx1 | RESETn->QN preset when !CLK * D * SETn | cell_rise | 7×7 | 49 | 30.4 % | 44.1 % |
| DFFASRHQNx1 | RESETn->QN preset when !CLK * D * SETn | rise_transition | 7×7 | 49 | 7.5 % | 34.4 % |
| DFFASRHQNx1 | RESETn->QN preset when CLK * SETn | cell_rise | 7×7 | 49 | 37.9 % | 50.3 % |
| DFFASRHQNx1 | RESETn->QN preset when CLK * SETn | rise_transition | 7×7 | 49 | 9.6 % | 36.7 % |
| DFFASRHQNx1 | RESETn->QN preset | cell_rise | 7×7 | 147 | 34.4 % | 50.3 % |
| DFFASRHQNx1 | RESETn->QN preset | rise_transition | 7×7 | 147 | 9.6 % | 36.7 % |
| DFFASRHQNx1 | SETn->QN preset when !CLK * !D * !RESETn | cell_rise | 7×7 | 49 | 23.9 % | 43.2 % |
| DFFASRHQNx1 | SETn->QN preset when !CLK * !D * !RESETn | rise_transition | 7×7 | 49 | 7.4 % | 33.7 % |
| DFFASRHQNx1 | SETn->QN preset when !CLK * D * !RESETn | cell_rise | 7×7 | 49 | 24.3 % | 43.4 % |
| DFFASRHQNx1 | SETn->QN preset when !CLK * D * !RESETn | rise_transition | 7×7 | 49 | 7.5 % | 34.0 % |
| DFFASRHQNx1 | SETn->QN preset when CLK * !RESETn | cell_rise | 7×7 | 49 | 29.8 % | 47.6 % |
| DFFASRHQNx1 | SETn->QN preset when CLK * !RESETn | rise_transition | 7×7 | 49 | 10.0 % | 35.9 % |
| DFFASRHQNx1 | SETn->QN preset | cell_rise | 7×7 | 147 | 29.8 % | 47.6 % |
| DFFASRHQNx1 | SETn->QN preset | rise_transition | 7×7 | 147 | 10.0 % | 35.9 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * !D * !RESETn | cell_fall | 7×7 | 49 | 25.0 % | 40.8 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * !D * !RESETn | fall_transition | 7×7 | 49 | 6.3 % | 34.8 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * !D * RESETn | cell_fall | 7×7 | 49 | 25.9 % | 38.9 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * !D * RESETn | fall_transition | 7×7 | 49 | 9.8 % | 36.4 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * D * !RESETn | cell_fall | 7×7 | 49 | 25.5 % | 41.4 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * D * !RESETn | fall_transition | 7×7 | 49 | 6.2 % | 34.9 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * D * RESETn | cell_fall | 7×7 | 49 | 26.6 % | 39.7 % |
| DFFASRHQNx1 | SETn->QN clear when !CLK * D * RESETn | fall_transition | 7×7 | 49 | 9.6 % | 35.5 % |
| DFFASRHQNx1 | SETn->QN clear when CLK * !RESETn | cell_fall | 7×7 | 49 | 29.9 % | 45.4 % |
| DFFASRHQNx1 | SETn->QN clear when CLK * !RESETn | fall_transition | 7×7 | 49 | 9.5 % | 39.0 % |
| DFFASRHQNx1 | SETn->QN clear when CLK * RESETn | cell_fall | 7×7 | 49 | 30.8 % | 43.5 % |
| DFFASRHQNx1 | SETn->QN clear when CLK * RESETn | fall_transition | 7×7 | 49 | 15.3 % | 36.5 % |
| DFFASRHQNx1 | SETn->QN clear | cell_fall | 7×7 | 294 | 30.8 % | 43.5 % |
| DFFASRHQNx1 | SETn->QN clear | fall_transition | 7×7 | 294 | 15.3 % | 36.5 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 53.1 % | 53.1 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 52.9 % | 52.9 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 45.0 % | 45.0 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 44.9 % | 44.9 % |
| DFFASRHQNx1 | pin RESETn | rise_capacitance | 1 | 1 | 58.1 % | 58.1 % |
| DFFASRHQNx1 | pin RESETn | fall_capacitance | 1 | 1 | 58.1 % | 58.1 % |
| DFFASRHQNx1 | pin SETn | rise_capacitance | 1 | 1 | 61.3 % | 61.3 % |
| DFFASRHQNx1 | pin SETn | fall_capacitance | 1 | 1 | 61.7 % | 61.7 % |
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
| INVx1 | A->Y combinational | cell_rise | 7×7 | 49 | 2.2 % | 15.2 % |
| INVx1 | A->Y combinational | rise_transition | 7×7 | 49 | 0.9 % | 14.6 % |
| INVx1 | A->Y combinational | cell_fall | 7×7 | 49 | 4.4 % | 12.6 % |
| INVx1 | A->Y combinational | fall_transition | 7×7 | 49 | 2.3 % | 12.9 % |
| INVx1 | pin A | rise_capacitance | 1 | 1 | 47.5 % | 47.5 % |
| INVx1 | pin A | fall_capacitance | 1 | 1 | 47.5 % | 47.5 % |
| BUFx2 | A->Y combinational | cell_rise | 7×7 | 49 | 15.4 % | 32.7 % |
| BUFx2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.6 % | 22.0 % |
| BUFx2 | A->Y combinational | cell_fall | 7×7 | 49 | 18.0 % | 34.3 % |
| BUFx2 | A->Y combinational | fall_transition | 7×7 | 49 | 2.8 % | 24.8 % |
| BUFx2 | pin A | rise_capacitance | 1 | 1 | 59.4 % | 59.4 % |
| BUFx2 | pin A | fall_capacitance | 1 | 1 | 59.4 % | 59.4 % |
| NAND2xp5 | A->Y combinational | cell_rise | 7×7 | 49 | 2.3 % | 19.2 % |
| NAND2xp5 | A->Y combinational | rise_transition | 7×7 | 49 | 3.5 % | 25.4 % |
| NAND2xp5 | A->Y combinational | cell_fall | 7×7 | 49 | 5.1 % | 21.2 % |
| NAND2xp5 | A->Y combinational | fall_transition | 7×7 | 49 | 2.5 % | 23.3 % |
| NAND2xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 2.3 % | 23.0 % |
| NAND2xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 24.2 % |
| NAND2xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 4.6 % | 21.9 % |
| NAND2xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 22.5 % |
| NAND2xp5 | pin A | rise_capacitance | 1 | 1 | 47.2 % | 47.2 % |
| NAND2xp5 | pin A | fall_capacitance | 1 | 1 | 46.2 % | 46.2 % |
| NAND2xp5 | pin B | rise_capacitance | 1 | 1 | 48.5 % | 48.5 % |
| NAND2xp5 | pin B | fall_capacitance | 1 | 1 | 48.3 % | 48.3 % |
| NOR2xp33 | A->Y combinational | cell_rise | 7×7 | 49 | 2.5 % | 21.6 % |
| NOR2xp33 | A->Y combinational | rise_transition | 7×7 | 49 | 1.8 % | 22.6 % |
| NOR2xp33 | A->Y combinational | cell_fall | 7×7 | 49 | 3.8 % | 17.1 % |
| NOR2xp33 | A->Y combinational | fall_transition | 7×7 | 49 | 2.9 % | 21.1 % |
| NOR2xp33 | B->Y combinational | cell_rise | 7×7 | 49 | 2.4 % | 23.7 % |
| NOR2xp33 | B->Y combinational | rise_transition | 7×7 | 49 | 1.8 % | 22.0 % |
| NOR2xp33 | B->Y combinational | cell_fall | 7×7 | 49 | 4.1 % | 19.8 % |
| NOR2xp33 | B->Y combinational | fall_transition | 7×7 | 49 | 2.9 % | 20.7 % |
| NOR2xp33 | pin A | rise_capacitance | 1 | 1 | 52.5 % | 52.5 % |
| NOR2xp33 | pin A | fall_capacitance | 1 | 1 | 53.2 % | 53.2 % |
| NOR2xp33 | pin B | rise_capacitance | 1 | 1 | 53.1 % | 53.1 % |
| NOR2xp33 | pin B | fall_capacitance | 1 | 1 | 53.2 % | 53.2 % |
| AND2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 14.8 % | 32.1 % |
| AND2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 3.3 % | 22.9 % |
| AND2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 16.3 % | 31.3 % |
| AND2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 3.3 % | 25.6 % |
| AND2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 16.4 % | 32.3 % |
| AND2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 3.1 % | 23.9 % |
| AND2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 17.6 % | 32.9 % |
| AND2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 3.2 % | 25.3 % |
| AND2x2 | pin A | rise_capacitance | 1 | 1 | 45.7 % | 45.7 % |
| AND2x2 | pin A | fall_capacitance | 1 | 1 | 44.9 % | 44.9 % |
| AND2x2 | pin B | rise_capacitance | 1 | 1 | 48.6 % | 48.6 % |
| AND2x2 | pin B | fall_capacitance | 1 | 1 | 48.8 % | 48.8 % |
| OR2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 14.2 % | 30.8 % |
| OR2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 3.2 % | 23.2 % |
| OR2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 20.3 % | 35.1 % |
| OR2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 5.2 % | 27.8 % |
| OR2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 15.3 % | 32.3 % |
| OR2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 3.2 % | 22.5 % |
| OR2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 20.6 % | 35.5 % |
| OR2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 4.7 % | 27.8 % |
| OR2x2 | pin A | rise_capacitance | 1 | 1 | 47.2 % | 47.2 % |
| OR2x2 | pin A | fall_capacitance | 1 | 1 | 47.7 % | 47.7 % |
| OR2x2 | pin B | rise_capacitance | 1 | 1 | 47.8 % | 47.8 % |
| OR2x2 | pin B | fall_capacitance | 1 | 1 | 47.6 % | 47.6 % |
| XOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 16.7 % | 38.0 % |
| XOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 7.9 % | 37.8 % |
| XOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 25.8 % | 41.3 % |
| XOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 11.3 % | 42.1 % |
| XOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 3.7 % | 21.2 % |
| XOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 5.7 % | 33.0 % |
| XOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 4.6 % | 18.5 % |
| XOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 4.5 % | 29.4 % |
| XOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 18.6 % | 39.5 % |
| XOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 7.6 % | 37.7 % |
| XOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 27.8 % | 42.6 % |
| XOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 10.9 % | 42.0 % |
| XOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 4.9 % | 27.1 % |
| XOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 5.8 % | 36.0 % |
| XOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 4.3 % | 22.2 % |
| XOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 4.8 % | 28.9 % |
| XOR2xp5 | pin A | rise_capacitance | 1 | 1 | 46.9 % | 46.9 % |
| XOR2xp5 | pin A | fall_capacitance | 1 | 1 | 47.2 % | 47.2 % |
| XOR2xp5 | pin B | rise_capacitance | 1 | 1 | 54.2 % | 54.2 % |
| XOR2xp5 | pin B | fall_capacitance | 1 | 1 | 48.9 % | 48.9 % |
| XNOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 3.2 % | 21.0 % |
| XNOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 5.9 % | 31.9 % |
| XNOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 4.5 % | 17.4 % |
| XNOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 4.2 % | 30.8 % |
| XNOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 21.7 % | 40.6 % |
| XNOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 10.1 % | 41.7 % |
| XNOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 19.8 % | 39.0 % |
| XNOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 6.7 % | 39.0 % |
| XNOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 4.0 % | 25.3 % |
| XNOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 6.4 % | 31.8 % |
| XNOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 4.7 % | 23.9 % |
| XNOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 4.6 % | 34.4 % |
| XNOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 24.0 % | 41.1 % |
| XNOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 10.5 % | 41.7 % |
| XNOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 21.4 % | 41.1 % |
| XNOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 7.7 % | 37.4 % |
| XNOR2xp5 | pin A | rise_capacitance | 1 | 1 | 46.2 % | 46.2 % |
| XNOR2xp5 | pin A | fall_capacitance | 1 | 1 | 46.8 % | 46.8 % |
| XNOR2xp5 | pin B | rise_capacitance | 1 | 1 | 48.8 % | 48.8 % |
| XNOR2xp5 | pin B | fall_capacitance | 1 | 1 | 53.2 % | 53.2 % |
| AOI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 2.4 % | 21.1 % |
| AOI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 3.1 % | 27.2 % |
| AOI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 4.4 % | 15.7 % |
| AOI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 2.4 % | 20.9 % |
| AOI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 2.4 % | 15.0 % |
| AOI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 2.7 % | 24.7 % |
| AOI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 4.9 % | 12.0 % |
| AOI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 2.8 % | 21.4 % |
| AOI21xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 25.1 % | 47.2 % |
| AOI21xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 25.1 % | 50.8 % |
| AOI21xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 3.9 % | 23.4 % |
| AOI21xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 5.1 % | 38.3 % |
| AOI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 40.2 % | 40.2 % |
| AOI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 40.3 % | 40.3 % |
| AOI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 39.0 % | 39.0 % |
| AOI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 38.7 % | 38.7 % |
| AOI21xp5 | pin B | rise_capacitance | 1 | 1 | 50.3 % | 50.3 % |
| AOI21xp5 | pin B | fall_capacitance | 1 | 1 | 50.1 % | 50.1 % |
| OAI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 3.4 % | 20.6 % |
| OAI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 3.3 % | 26.1 % |
| OAI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 4.5 % | 15.7 % |
| OAI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 2.7 % | 21.1 % |
| OAI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 2.9 % | 24.4 % |
| OAI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 3.6 % | 25.8 % |
| OAI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 4.5 % | 21.1 % |
| OAI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 2.7 % | 24.0 % |
| OAI21xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 2.7 % | 16.9 % |
| OAI21xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 6.5 % | 34.7 % |
| OAI21xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 4.8 % | 28.0 % |
| OAI21xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 3.9 % | 32.7 % |
| OAI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 42.3 % | 42.3 % |
| OAI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 42.6 % | 42.6 % |
| OAI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 44.2 % | 44.2 % |
| OAI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 44.2 % | 44.2 % |
| OAI21xp5 | pin B | rise_capacitance | 1 | 1 | 41.4 % | 41.4 % |
| OAI21xp5 | pin B | fall_capacitance | 1 | 1 | 42.8 % | 42.8 % |
