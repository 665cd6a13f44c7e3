# Igra characterisation, asap7_SL_TT

- kit: ASAP7 SL flavour, TT corner, extracted netlist (asap7sc7p5t_28_SL.sp)
- conditions: 25 C, 0.7 V (nominal and operating conditions of asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1452
- answered from cache: 0
- ngspice solve time (s): 926.2
- Newton iterations per time point: 2.73
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 331.3
- jobs: 3
- stage wall times (s): recognise 1.1, confirm 30.5, capacitance 27.8, delay tables 271.5
- constraint criterion: Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (7 events), SDFHx2 (2 events), DFFASRHQNx1 (18 events), ASYNC_DFFHx1 (18 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 3.2 % | 15.3 % |
| cell_rise | 17 | 3.6 % | 28.4 % |
| fall_capacitance | 19 | 1.8 % | 4.1 % |
| fall_transition | 18 | 2.2 % | 10.6 % |
| rise_capacitance | 19 | 1.5 % | 2.5 % |
| rise_transition | 17 | 1.3 % | 17.8 % |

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
      0–2 % | #######################                  11
      2–5 % | #################                        8
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % | #############                            279
      2–5 % | ###########################              588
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
      0–2 % | ################################         669
      2–5 % | ######                                   130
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

## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain |

A table kind whose median error misses the specification's bound (spec/bounds.toml, key beside it) at this flavour and corner is not written: a delay, transition or capacitance kind leaves out the cells that carry it, a constraint timing_type its arcs, an off-grid point beyond its bound its timing group. reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

Each cell's own median of its tables' median errors, beside the bound of its kind; where it is past that bound, the independent experiment of `igra verify` (its own deck, stimulus and measurement, ±δ at grid points for a constraint, direct runs for a delay) judges Igra's tables and the kit's tables of the same cell and kind at the same number of grid points.

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| ASYNC_DFFHx1 | plain | cell_fall | 9 | no kit table | ≤ 25 % | **past** not checked |
| ASYNC_DFFHx1 | plain | cell_rise | 8 | no kit table | ≤ 25 % | **past** not checked |
| ASYNC_DFFHx1 | plain | fall_capacitance | 4 | no kit table | ≤ 25 % | **past** not checked |
| ASYNC_DFFHx1 | plain | fall_transition | 9 | no kit table | ≤ 25 % | **past** not checked |
| ASYNC_DFFHx1 | plain | rise_capacitance | 4 | no kit table | ≤ 25 % | **past** not checked |
| ASYNC_DFFHx1 | plain | rise_transition | 8 | no kit table | ≤ 25 % | **past** not checked |
| DFFASRHQNx1 | extracted | cell_fall | 8 | 3.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_rise | 9 | 3.5 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_capacitance | 4 | 0.9 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_transition | 8 | 2.3 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_capacitance | 4 | 0.5 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_transition | 9 | 1.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_fall | 1 | 5.5 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_rise | 1 | 3.6 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_capacitance | 2 | 1.7 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_transition | 1 | 3.0 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_capacitance | 2 | 1.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_transition | 1 | 1.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_fall | 1 | 3.0 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_rise | 1 | 2.9 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_capacitance | 2 | 2.0 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_transition | 1 | 2.1 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_capacitance | 2 | 1.9 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_transition | 1 | 1.3 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_fall | 2 | 4.3 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_rise | 2 | 4.1 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_capacitance | 2 | 2.1 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_transition | 2 | 2.1 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_capacitance | 2 | 2.1 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_transition | 2 | 1.2 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_fall | 2 | 3.2 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_rise | 2 | 3.1 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_capacitance | 2 | 2.6 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_transition | 2 | 2.2 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_capacitance | 2 | 1.8 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_transition | 2 | 1.3 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_fall | 3 | 3.0 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_rise | 1 | 4.4 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_capacitance | 3 | 2.6 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_transition | 3 | 2.1 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_capacitance | 3 | 1.2 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_transition | 1 | 1.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_fall | 1 | 5.7 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_rise | 1 | 3.4 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_capacitance | 4 | 1.8 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_transition | 1 | 2.4 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_capacitance | 4 | 1.3 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_transition | 1 | 1.3 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 3.6 % | 10.4 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.2 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.5 % | 12.5 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 2.9 % | 4.4 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.7 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 3.0 % | 3.3 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.1 % | 2.4 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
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
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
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
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 3.0 % | 4.0 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 2.1 % | 5.2 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 147 | 2.9 % | 3.9 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 147 | 2.1 % | 5.2 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 147 | 4.4 % | 19.8 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 147 | 1.1 % | 3.3 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 196 | 3.1 % | 4.8 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 196 | 2.1 % | 5.2 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 4.1 % | 4.1 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 3.4 % | 9.3 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.2 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 11.6 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 2.4 % | 3.6 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.3 % | 11.3 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.3 % | 2.5 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 11.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.1 % | 4.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 2.1 % | 3.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 1.2 % | 2.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 2.2 % | 3.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 1.2 % | 2.5 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 98 | 3.1 % | 5.8 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 98 | 1.3 % | 2.7 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 196 | 7.2 % | 28.4 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 196 | 5.5 % | 17.8 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.2 % | 7.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.3 % | 8.3 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 98 | 3.7 % | 11.2 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 98 | 1.2 % | 6.0 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 196 | 3.7 % | 11.2 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 196 | 1.3 % | 2.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.3 % | 10.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 2.2 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 3.1 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.2 % | 10.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 2.2 % | 7.1 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 98 | 3.7 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 98 | 2.5 % | 6.2 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 98 | 3.7 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 98 | 2.4 % | 4.2 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 392 | 3.7 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 392 | 2.4 % | 4.2 % |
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
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 196 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 196 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 392 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 392 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 98 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 196 | no shipped table |  |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 196 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | no shipped table |  |
