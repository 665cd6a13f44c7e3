# Igra characterisation, asap7_L_TT

- kit: ASAP7 L flavour, TT corner, extracted netlist (asap7sc7p5t_28_L.sp)
- conditions: 25 C, 0.7 V (nominal and operating conditions of asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 1452
- answered from cache: 0
- ngspice solve time (s): 954.1
- Newton iterations per time point: 2.72
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 339.3
- jobs: 3
- stage wall times (s): recognise 1.1, confirm 34.5, capacitance 30.3, delay tables 273.0
- constraint criterion: Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (7 events), SDFHx2 (2 events), DFFASRHQNx1 (18 events), ASYNC_DFFHx1 (18 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, SDFHx2)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 18 | 4.1 % | 14.1 % |
| cell_rise | 17 | 4.4 % | 31.3 % |
| fall_capacitance | 19 | 2.2 % | 3.8 % |
| fall_transition | 18 | 3.0 % | 6.0 % |
| rise_capacitance | 19 | 2.0 % | 3.5 % |
| rise_transition | 17 | 2.0 % | 18.1 % |

Error per grid point, all tables of each kind:

```
cell_fall (882 points)
      0–2 % | ##                                       47
      2–5 % | ###########################              588
     5–10 % | ##########                               230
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
      0–2 % | ###################                      9
      2–5 % | #####################                    10
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (882 points)
      0–2 % | ###                                      62
      2–5 % | #####################################    806
     5–10 % | #                                        14
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (19 points)
      0–2 % | #####################                    10
      2–5 % | ###################                      9
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (833 points)
      0–2 % | ###################                      398
      2–5 % | ####################                     407
     5–10 % | #                                        11
    10–20 % | #                                        17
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
| DFFASRHQNx1 | extracted | cell_fall | 8 | 4.2 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_rise | 9 | 4.2 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_capacitance | 4 | 0.6 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_transition | 8 | 3.1 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_capacitance | 4 | 0.2 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_transition | 9 | 2.0 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_fall | 1 | 6.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_rise | 1 | 4.4 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_capacitance | 2 | 1.7 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_transition | 1 | 3.8 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_capacitance | 2 | 1.8 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_transition | 1 | 2.4 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_fall | 1 | 4.2 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_rise | 1 | 4.4 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_transition | 1 | 3.4 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_capacitance | 2 | 2.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_transition | 1 | 2.3 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_fall | 2 | 5.2 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_rise | 2 | 4.6 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_capacitance | 2 | 2.4 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_transition | 2 | 2.9 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_capacitance | 2 | 2.8 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_transition | 2 | 2.0 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_fall | 2 | 4.1 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_rise | 2 | 3.7 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_capacitance | 2 | 2.9 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_transition | 2 | 3.0 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_transition | 2 | 2.0 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_fall | 3 | 4.1 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_rise | 1 | 4.9 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_capacitance | 3 | 3.1 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_transition | 3 | 2.9 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_capacitance | 3 | 1.2 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_transition | 1 | 2.0 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_fall | 1 | 6.4 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_rise | 1 | 4.4 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_capacitance | 4 | 2.2 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_transition | 1 | 4.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_capacitance | 4 | 1.9 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_transition | 1 | 2.2 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.4 % | 10.9 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.4 % | 3.1 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.3 % | 12.1 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.8 % | 5.1 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.4 % | 5.7 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.3 % | 4.8 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 4.2 % | 4.4 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 3.4 % | 4.2 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 4.7 % | 12.1 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 2.1 % | 2.9 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 6.4 % | 14.1 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 3.0 % | 3.8 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 4.5 % | 16.1 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 2.0 % | 2.9 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 4.0 % | 4.5 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 2.9 % | 3.8 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 3.5 % | 3.5 % |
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
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 147 | 4.0 % | 4.5 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 147 | 2.9 % | 4.4 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 147 | 4.9 % | 17.1 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 147 | 2.0 % | 3.8 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 196 | 4.1 % | 5.7 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 196 | 3.0 % | 5.7 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.4 % | 10.1 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.2 % | 3.2 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.4 % | 11.5 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.1 % | 5.1 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.3 % | 11.6 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.4 % | 3.4 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.6 % | 11.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.2 % | 6.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 2.1 % | 3.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 3.0 % | 4.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 2.0 % | 3.6 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 98 | 3.8 % | 4.2 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 98 | 2.1 % | 4.1 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 196 | 11.3 % | 31.3 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 196 | 7.2 % | 18.1 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 4.2 % | 14.8 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.8 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 4.1 % | 14.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.7 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 98 | 4.9 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 98 | 2.0 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 196 | 4.9 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 196 | 2.0 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.5 % | 4.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.9 % | 4.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.7 % | 4.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 3.0 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 3.5 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.9 % | 4.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 3.5 % | 3.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 3.0 % | 4.1 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 98 | 4.8 % | 5.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 98 | 3.2 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 98 | 4.7 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 98 | 3.1 % | 4.3 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 392 | 4.7 % | 5.7 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 392 | 3.1 % | 4.3 % |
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
