# Igra characterisation, asap7_R_FF

- kit: ASAP7 R flavour, FF corner, extracted netlist (asap7sc7p5t_28_R.sp)
- conditions: 0 C, 0.77 V (nominal and operating conditions of asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 0
- answered from cache: 29243
- ngspice solve time (s): 0.0
- Newton iterations per time point: 0.0
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 29.2
- jobs: 8
- stage wall times (s): recognise 1.6, confirm 1.1, capacitance 0.3, delay tables 4.3, constraint tables 8.2
- constraint criterion: Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (7 events), SDFHx2 (2 events), DFFASRHQNx1 (18 events), ASYNC_DFFHx1 (18 events), INVx1 (2 events), BUFx2 (2 events), NAND2xp5 (4 events), NOR2xp33 (4 events), AND2x2 (4 events), OR2x2 (4 events), XOR2xp5 (8 events), XNOR2xp5 (8 events), AOI21xp5 (10 events), OAI21xp5 (10 events), TIEHIx1 (0 events), TIELOx1 (0 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (AND2x2, AOI21xp5, BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, INVx1, NAND2xp5, NOR2xp33, OAI21xp5, OR2x2, SDFHx2, XNOR2xp5, XOR2xp5)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 42 | 4.2 % | 47.2 % |
| cell_rise | 41 | 3.5 % | 29.7 % |
| fall_capacitance | 39 | 2.1 % | 14.5 % |
| fall_transition | 42 | 2.5 % | 5.5 % |
| rise_capacitance | 39 | 1.5 % | 15.8 % |
| rise_transition | 41 | 1.6 % | 15.9 % |

Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per grid point, including the relaxed runs):

| timing_type | tables | median error | runs per point, mean | max |
|---|---|---|---|---|
| hold_falling | 4 | 20.2 % | 3.50 | 9 |
| hold_rising | 34 | 18.6 % | 3.66 | 11 |
| min_pulse_width | 27 | 0.7 % | 7.80 | 13 |
| non_seq_hold_rising | 6 | 27.4 % | 8.96 | 17 |
| non_seq_setup_rising | 6 | 34.4 % | 9.24 | 23 |
| recovery_rising | 4 | 14.4 % | 11.61 | 30 |
| removal_rising | 4 | 6.3 % | 12.29 | 33 |
| setup_falling | 4 | 13.6 % | 5.31 | 12 |
| setup_rising | 34 | 9.9 % | 4.04 | 12 |

Error per grid point, all tables of each kind:

```
cell_fall (2058 points)
      0–2 % |                                          22
      2–5 % | #############################            1483
     5–10 % | ########                                 408
    10–20 % | ##                                       128
    20–50 % |                                          17
     ≥ 50 % |                                          0
cell_rise (2009 points)
      0–2 % | ###                                      130
      2–5 % | #############################            1458
     5–10 % | ######                                   302
    10–20 % | ##                                       106
    20–50 % |                                          13
     ≥ 50 % |                                          0
fall_capacitance (39 points)
      0–2 % | ###################                      19
      2–5 % | ###################                      19
     5–10 % |                                          0
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (2058 points)
      0–2 % | #######                                  369
      2–5 % | #################################        1686
     5–10 % |                                          3
    10–20 % |                                          0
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
      0–2 % | ############################             1392
      2–5 % | ###########                              567
     5–10 % |                                          22
    10–20 % | #                                        28
    20–50 % |                                          0
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|

Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per grid point, including the relaxed runs):

| timing_type | tables | median error | runs per point, mean | max |
|---|---|---|---|---|
| hold_rising | 4 | no shipped table | 4.08 | 10 |
| min_pulse_width | 8 | no shipped table | 8.39 | 13 |
| non_seq_hold_falling | 6 | no shipped table | 10.29 | 18 |
| non_seq_setup_falling | 6 | no shipped table | 10.07 | 22 |
| recovery_rising | 4 | no shipped table | 12.24 | 30 |
| removal_rising | 4 | no shipped table | 12.49 | 28 |
| setup_rising | 4 | no shipped table | 4.82 | 13 |

Error per grid point, all tables of each kind:

```
```

## Off-grid check: 20 points no table saw

Direct ngspice runs of the independent check (igra verify's own plan, deck and measurement; the worst of every condition the group covers) against OpenSTA's interpolation of the written Liberty (report_dcalc, the group alone between its pins). Worst error: fall delay 2.21 %, fall transition 1.43 %, rise delay 1.50 %, rise transition 0.88 %

| cell | arc | slew | load | worst error |
|---|---|---|---|---|
| DLLx1 | CLK->Q | 31.1 | 16.3 | 0.37 % |
| AND2x2 | A->Y | 68.2 | 64.8 | 0.17 % |
| NOR2xp33 | B->Y | 172 | 0.695 | 1.08 % |
| DFFASRHQNx1 | SETN->QN when !CLK * D * !RESETN | 6.47 | 29.7 | 0.14 % |
| DHLx2 | D->Q | 34.4 | 50.4 | 0.35 % |
| OAI21xp5 | B->Y | 318 | 1.99 | 1.57 % |
| DFFASRHQNx1 | SETN->QN when !CLK * !D * RESETN | 5.73 | 11.1 | 0.65 % |
| BUFx2 | A->Y | 55.1 | 87.1 | 0.20 % |
| XOR2xp5 | B->Y when !A | 21 | 0.665 | 1.43 % |
| NOR2xp33 | B->Y | 11.2 | 6.47 | 0.34 % |
| OAI21xp5 | A2->Y | 98.2 | 8.31 | 2.21 % |
| DHLx2 | D->Q | 7.88 | 10 | 0.88 % |
| XOR2xp5 | B->Y when !A | 12.2 | 3.11 | 1.33 % |
| DFFASRHQNx1 | SETN->QN when CLK * RESETN | 7.63 | 22 | 0.31 % |
| DHLx2 | CLK->Q | 52.8 | 34.3 | 0.58 % |
| XOR2xp5 | B->Y when A | 10.2 | 10.9 | 0.20 % |
| DFFASRHQNx1 | SETN->QN when CLK * !RESETN | 8.91 | 0.773 | 0.23 % |
| DFFASRHQNx1 | CLK->QN | 9.29 | 4.29 | 0.75 % |
| DFFASRHQNx1 | RESETN->QN when !CLK * !D * SETN | 31.8 | 22.6 | 0.11 % |
| NOR2xp33 | A->Y | 32 | 3.31 | 0.82 % |

## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain |
| non_seq_hold_rising | DFFASRHQNx1 | extracted | 27.4 % | ≤ 25 % | kit_median.constraint |
| non_seq_setup_rising | DFFASRHQNx1 | extracted | 34.4 % | ≤ 25 % | kit_median.constraint |

A table kind whose median error misses the specification's bound (spec/bounds.toml, key beside it) at this flavour and corner is not written: a delay, transition or capacitance kind leaves out the cells that carry it, a constraint timing_type its arcs, an off-grid point beyond its bound its timing group. reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

Each cell's own median of its tables' median errors, beside the bound of its kind; where it is past that bound, the independent experiment of `igra verify` (its own deck, stimulus and measurement, ±δ at grid points for a constraint, direct runs for a delay) judges Igra's tables and the kit's tables of the same cell and kind at the same number of grid points.

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| AND2x2 | extracted | cell_fall | 2 | 3.7 % | ≤ 10 % |  |
| AND2x2 | extracted | cell_rise | 2 | 3.9 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_capacitance | 2 | 1.7 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_transition | 2 | 2.6 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_capacitance | 2 | 2.2 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_transition | 2 | 1.8 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_fall | 3 | 5.4 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_rise | 3 | 2.6 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_capacitance | 3 | 1.0 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_transition | 3 | 2.0 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_capacitance | 3 | 1.0 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_transition | 3 | 1.4 % | ≤ 10 % |  |
| ASYNC_DFFHx1 | plain | cell_fall | 9 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | cell_rise | 8 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | fall_capacitance | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | fall_transition | 9 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | hold_rising | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | min_pulse_width | 8 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | non_seq_hold_falling | 6 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | non_seq_setup_falling | 6 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | recovery_rising | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | removal_rising | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | rise_capacitance | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | rise_transition | 8 | no kit table | ≤ 25 % | not shown within: no kit table |
| ASYNC_DFFHx1 | plain | setup_rising | 4 | no kit table | ≤ 25 % | not shown within: no kit table |
| BUFx2 | extracted | cell_fall | 1 | 4.1 % | ≤ 10 % |  |
| BUFx2 | extracted | cell_rise | 1 | 4.6 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_capacitance | 1 | 0.7 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_transition | 1 | 2.6 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_capacitance | 1 | 0.7 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_transition | 1 | 1.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_fall | 8 | 3.6 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_rise | 9 | 3.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_capacitance | 4 | 0.8 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_transition | 8 | 2.5 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | hold_rising | 4 | 25.1 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| DFFASRHQNx1 | extracted | min_pulse_width | 8 | 0.7 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | non_seq_hold_rising | 6 | 27.4 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| DFFASRHQNx1 | extracted | non_seq_setup_rising | 6 | 34.4 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| DFFASRHQNx1 | extracted | recovery_rising | 4 | 14.4 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | removal_rising | 4 | 6.3 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | rise_capacitance | 4 | 0.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_transition | 9 | 1.8 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | setup_rising | 4 | 26.8 % | ≤ 25 % | **past** Igra 3 of 3, kit 2 of 3 consistent |
| DFFHQNx1 | extracted | cell_fall | 1 | 5.5 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_rise | 1 | 4.0 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_transition | 1 | 3.4 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | hold_rising | 2 | 29.6 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| DFFHQNx1 | extracted | min_pulse_width | 4 | 0.7 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | rise_capacitance | 2 | 1.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_transition | 1 | 1.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | setup_rising | 2 | 20.2 % | ≤ 25 % |  |
| DFFLQx4 | extracted | cell_fall | 1 | 3.9 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_rise | 1 | 4.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_transition | 1 | 2.7 % | ≤ 10 % |  |
| DFFLQx4 | extracted | hold_falling | 2 | 17.2 % | ≤ 25 % |  |
| DFFLQx4 | extracted | min_pulse_width | 4 | 1.0 % | ≤ 25 % |  |
| DFFLQx4 | extracted | rise_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_transition | 1 | 1.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | setup_falling | 2 | 13.9 % | ≤ 25 % |  |
| DHLx2 | extracted | cell_fall | 2 | 4.7 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_rise | 2 | 4.1 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_capacitance | 2 | 2.5 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_transition | 2 | 2.5 % | ≤ 10 % |  |
| DHLx2 | extracted | hold_falling | 2 | 20.2 % | ≤ 25 % |  |
| DHLx2 | extracted | min_pulse_width | 2 | 1.7 % | ≤ 25 % |  |
| DHLx2 | extracted | rise_capacitance | 2 | 3.0 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_transition | 2 | 1.7 % | ≤ 10 % |  |
| DHLx2 | extracted | setup_falling | 2 | 10.8 % | ≤ 25 % |  |
| DLLx1 | extracted | cell_fall | 2 | 3.7 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_rise | 2 | 3.6 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_capacitance | 2 | 3.3 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_transition | 2 | 2.5 % | ≤ 10 % |  |
| DLLx1 | extracted | hold_rising | 2 | 27.1 % | ≤ 25 % | **past** Igra 3 of 3, kit 3 of 3 consistent |
| DLLx1 | extracted | min_pulse_width | 2 | 0.7 % | ≤ 25 % |  |
| DLLx1 | extracted | rise_capacitance | 2 | 2.6 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_transition | 2 | 1.7 % | ≤ 10 % |  |
| DLLx1 | extracted | setup_rising | 2 | 16.9 % | ≤ 25 % |  |
| ICGx3 | extracted | cell_fall | 3 | 3.8 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_rise | 1 | 4.5 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_capacitance | 3 | 3.2 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_transition | 3 | 2.8 % | ≤ 10 % |  |
| ICGx3 | extracted | hold_rising | 8 | 39.9 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ICGx3 | extracted | min_pulse_width | 3 | 0.7 % | ≤ 25 % |  |
| ICGx3 | extracted | rise_capacitance | 3 | 1.4 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_transition | 1 | 1.6 % | ≤ 10 % |  |
| ICGx3 | extracted | setup_rising | 8 | 3.8 % | ≤ 25 % |  |
| INVx1 | extracted | cell_fall | 1 | 5.2 % | ≤ 10 % |  |
| INVx1 | extracted | cell_rise | 1 | 2.8 % | ≤ 10 % |  |
| INVx1 | extracted | fall_capacitance | 1 | 1.0 % | ≤ 10 % |  |
| INVx1 | extracted | fall_transition | 1 | 2.4 % | ≤ 10 % |  |
| INVx1 | extracted | rise_capacitance | 1 | 0.9 % | ≤ 10 % |  |
| INVx1 | extracted | rise_transition | 1 | 1.3 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_fall | 2 | 5.3 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_rise | 2 | 2.4 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_capacitance | 2 | 1.6 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_transition | 2 | 2.4 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_transition | 2 | 1.4 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_fall | 2 | 4.1 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_rise | 2 | 2.5 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_capacitance | 2 | 2.4 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_transition | 2 | 2.4 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_capacitance | 2 | 1.2 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_transition | 2 | 1.5 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_fall | 3 | 5.4 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_rise | 3 | 2.8 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_capacitance | 3 | 2.1 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_transition | 3 | 2.1 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_capacitance | 3 | 1.6 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_transition | 3 | 1.4 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_fall | 2 | 3.7 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_rise | 2 | 3.9 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_capacitance | 2 | 2.4 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_transition | 2 | 2.7 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_capacitance | 2 | 1.3 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_transition | 2 | 1.6 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_fall | 1 | 5.7 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_rise | 1 | 4.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_capacitance | 4 | 2.0 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_transition | 1 | 3.5 % | ≤ 10 % |  |
| SDFHx2 | extracted | hold_rising | 18 | 18.6 % | ≤ 25 % |  |
| SDFHx2 | extracted | min_pulse_width | 4 | 1.2 % | ≤ 25 % |  |
| SDFHx2 | extracted | rise_capacitance | 4 | 1.8 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_transition | 1 | 2.3 % | ≤ 10 % |  |
| SDFHx2 | extracted | setup_rising | 18 | 9.9 % | ≤ 25 % |  |
| XNOR2xp5 | extracted | cell_fall | 4 | 4.5 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | cell_rise | 4 | 3.6 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_capacitance | 2 | 8.5 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_transition | 4 | 2.5 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_capacitance | 2 | 3.8 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_transition | 4 | 1.6 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_fall | 4 | 4.1 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_rise | 4 | 3.2 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_capacitance | 2 | 3.5 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_transition | 4 | 2.5 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_capacitance | 2 | 8.7 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_transition | 4 | 1.5 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.0 % | 10.4 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 1.9 % | 2.5 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.5 % | 10.8 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.4 % | 4.4 % |
| DFFHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 211 | 22.8 % | 129.3 % |
| DFFHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 170 | 17.7 % | 94.7 % |
| DFFHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 167 | 47.8 % | 102.1 % |
| DFFHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 160 | 11.5 % | 41.1 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 65 | 0.9 % | 6.7 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 51 | 0.7 % | 12.1 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 64 | 0.6 % | 6.5 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 51 | 0.7 % | 5.5 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.3 % | 5.0 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.6 % | 3.9 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 3.9 % | 4.3 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.7 % | 3.5 % |
| DFFLQx4 | CLK->D setup_falling | rise_constraint | 7×7 | 182 | 16.3 % | 64.2 % |
| DFFLQx4 | CLK->D setup_falling | fall_constraint | 7×7 | 214 | 11.6 % | 84.8 % |
| DFFLQx4 | CLK->D hold_falling | rise_constraint | 7×7 | 190 | 12.9 % | 146.0 % |
| DFFLQx4 | CLK->D hold_falling | fall_constraint | 7×7 | 203 | 21.6 % | 76.0 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 69 | 1.4 % | 7.6 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 36 | 0.6 % | 2.3 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 67 | 1.7 % | 5.9 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 50 | 0.7 % | 7.0 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 4.6 % | 11.0 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 1.6 % | 2.5 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 5.9 % | 12.9 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 2.4 % | 3.0 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 3.6 % | 13.4 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 1.8 % | 3.4 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 3.4 % | 4.2 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 2.5 % | 3.1 % |
| DHLx2 | CLK->D setup_falling | rise_constraint | 7×7 | 327 | 15.6 % | 50.1 % |
| DHLx2 | CLK->D setup_falling | fall_constraint | 7×7 | 318 | 6.1 % | 27.8 % |
| DHLx2 | CLK->D hold_falling | rise_constraint | 7×7 | 151 | 20.2 % | 149.1 % |
| DHLx2 | CLK->D hold_falling | fall_constraint | 7×7 | 142 | 20.3 % | 72.5 % |
| DHLx2 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 65 | 1.7 % | 5.5 % |
| DHLx2 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 64 | 1.7 % | 5.1 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 4.0 % | 4.0 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 3.7 % | 5.1 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 1.8 % | 2.6 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 4.2 % | 5.0 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 2.5 % | 3.3 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 3.5 % | 15.0 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 1.5 % | 2.6 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 3.3 % | 4.2 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 2.5 % | 3.4 % |
| DLLx1 | CLK->D setup_rising | rise_constraint | 7×7 | 264 | 10.3 % | 31.9 % |
| DLLx1 | CLK->D setup_rising | fall_constraint | 7×7 | 261 | 23.4 % | 134.4 % |
| DLLx1 | CLK->D hold_rising | rise_constraint | 7×7 | 137 | 37.8 % | 79.7 % |
| DLLx1 | CLK->D hold_rising | fall_constraint | 7×7 | 151 | 16.3 % | 64.8 % |
| DLLx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 48 | 0.7 % | 3.6 % |
| DLLx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 44 | 0.7 % | 11.7 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 3.7 % | 4.5 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 2.3 % | 3.4 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 147 | 3.8 % | 4.6 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 147 | 2.8 % | 4.1 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 147 | 4.5 % | 15.0 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 147 | 1.6 % | 3.9 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 196 | 4.0 % | 6.0 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 196 | 2.9 % | 5.5 % |
| ICGx3 | CLK->ENA setup_rising when !SE | rise_constraint | 7×7 | 151 | 3.0 % | 14.8 % |
| ICGx3 | CLK->ENA setup_rising when !SE | fall_constraint | 7×7 | 316 | 4.0 % | 26.6 % |
| ICGx3 | CLK->ENA setup_rising | rise_constraint | 7×7 | 151 | 3.0 % | 14.8 % |
| ICGx3 | CLK->ENA setup_rising | fall_constraint | 7×7 | 316 | 4.0 % | 26.6 % |
| ICGx3 | CLK->ENA hold_rising when !SE | rise_constraint | 7×7 | 298 | 66.8 % | 146.3 % |
| ICGx3 | CLK->ENA hold_rising when !SE | fall_constraint | 7×7 | 140 | 16.6 % | 36.3 % |
| ICGx3 | CLK->ENA hold_rising | rise_constraint | 7×7 | 298 | 66.8 % | 146.3 % |
| ICGx3 | CLK->ENA hold_rising | fall_constraint | 7×7 | 140 | 16.6 % | 36.3 % |
| ICGx3 | CLK->SE setup_rising when !ENA | rise_constraint | 7×7 | 151 | 3.7 % | 11.2 % |
| ICGx3 | CLK->SE setup_rising when !ENA | fall_constraint | 7×7 | 307 | 4.3 % | 26.0 % |
| ICGx3 | CLK->SE setup_rising | rise_constraint | 7×7 | 151 | 3.7 % | 11.2 % |
| ICGx3 | CLK->SE setup_rising | fall_constraint | 7×7 | 307 | 4.3 % | 26.0 % |
| ICGx3 | CLK->SE hold_rising when !ENA | rise_constraint | 7×7 | 309 | 63.1 % | 96.3 % |
| ICGx3 | CLK->SE hold_rising when !ENA | fall_constraint | 7×7 | 133 | 15.0 % | 46.7 % |
| ICGx3 | CLK->SE hold_rising | rise_constraint | 7×7 | 309 | 63.1 % | 96.3 % |
| ICGx3 | CLK->SE hold_rising | fall_constraint | 7×7 | 133 | 15.0 % | 46.7 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | rise_constraint | 7×1 | 192 | 1.7 % | 6.4 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | fall_constraint | 7×1 | 130 | 0.7 % | 13.9 % |
| ICGx3 | CLK->CLK min_pulse_width when !ENA * !SE | fall_constraint | 7×1 | 42 | 0.7 % | 9.4 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 4.1 % | 9.7 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.3 % | 2.9 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.7 % | 10.4 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.5 % | 4.4 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | rise_constraint | 7×7 | 215 | 12.5 % | 100.7 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | fall_constraint | 7×7 | 159 | 16.1 % | 90.0 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | rise_constraint | 7×7 | 139 | 5.9 % | 179.7 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | fall_constraint | 7×7 | 171 | 4.5 % | 27.1 % |
| SDFHx2 | CLK->SE setup_rising | rise_constraint | 7×7 | 354 | 5.9 % | 100.7 % |
| SDFHx2 | CLK->SE setup_rising | fall_constraint | 7×7 | 330 | 4.5 % | 27.1 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | rise_constraint | 7×7 | 178 | 29.5 % | 88.1 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | fall_constraint | 7×7 | 163 | 18.6 % | 64.8 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | rise_constraint | 7×7 | 151 | 17.6 % | 71.8 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | fall_constraint | 7×7 | 150 | 6.6 % | 22.4 % |
| SDFHx2 | CLK->SE hold_rising | rise_constraint | 7×7 | 329 | 35.9 % | 88.1 % |
| SDFHx2 | CLK->SE hold_rising | fall_constraint | 7×7 | 313 | 18.6 % | 64.8 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | rise_constraint | 7×7 | 217 | 6.5 % | 55.4 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | fall_constraint | 7×7 | 151 | 16.2 % | 128.4 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | rise_constraint | 7×7 | 211 | 6.8 % | 60.9 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | fall_constraint | 7×7 | 152 | 19.2 % | 119.5 % |
| SDFHx2 | CLK->D setup_rising | rise_constraint | 7×7 | 428 | 6.9 % | 60.6 % |
| SDFHx2 | CLK->D setup_rising | fall_constraint | 7×7 | 303 | 19.2 % | 119.5 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | rise_constraint | 7×7 | 189 | 18.4 % | 49.9 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | fall_constraint | 7×7 | 159 | 20.9 % | 93.9 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | rise_constraint | 7×7 | 191 | 16.1 % | 37.8 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | fall_constraint | 7×7 | 162 | 18.0 % | 78.8 % |
| SDFHx2 | CLK->D hold_rising | rise_constraint | 7×7 | 380 | 18.9 % | 49.9 % |
| SDFHx2 | CLK->D hold_rising | fall_constraint | 7×7 | 321 | 16.8 % | 65.8 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | rise_constraint | 7×7 | 220 | 10.1 % | 113.2 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | fall_constraint | 7×7 | 150 | 9.7 % | 96.0 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | rise_constraint | 7×7 | 216 | 8.0 % | 91.7 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | fall_constraint | 7×7 | 155 | 12.6 % | 116.5 % |
| SDFHx2 | CLK->SI setup_rising | rise_constraint | 7×7 | 436 | 11.8 % | 91.7 % |
| SDFHx2 | CLK->SI setup_rising | fall_constraint | 7×7 | 305 | 12.6 % | 116.5 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | rise_constraint | 7×7 | 185 | 35.4 % | 83.8 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | fall_constraint | 7×7 | 163 | 20.3 % | 66.6 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | rise_constraint | 7×7 | 185 | 30.5 % | 61.2 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | fall_constraint | 7×7 | 167 | 17.0 % | 64.6 % |
| SDFHx2 | CLK->SI hold_rising | rise_constraint | 7×7 | 370 | 33.0 % | 83.8 % |
| SDFHx2 | CLK->SI hold_rising | fall_constraint | 7×7 | 330 | 18.2 % | 66.6 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | rise_constraint | 7×1 | 244 | 4.1 % | 7.0 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | fall_constraint | 7×1 | 186 | 0.7 % | 2.3 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | rise_constraint | 7×1 | 265 | 1.7 % | 5.0 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | fall_constraint | 7×1 | 192 | 0.6 % | 7.0 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.0 % | 10.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.1 % | 2.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 5.8 % | 10.7 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 3.7 % | 5.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 2.7 % | 3.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 1.8 % | 3.0 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 2.7 % | 3.4 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 1.9 % | 3.0 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 98 | 3.1 % | 4.4 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 98 | 1.9 % | 3.3 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 196 | 12.9 % | 29.7 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 196 | 7.1 % | 15.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 3.4 % | 13.1 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 1.8 % | 2.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 3.4 % | 12.7 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 1.6 % | 2.7 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 98 | 4.4 % | 11.8 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 98 | 1.8 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 196 | 4.4 % | 11.8 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 196 | 1.8 % | 3.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 2.5 % | 3.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 3.0 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 2.6 % | 3.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 2.9 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 2.4 % | 3.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 2.9 % | 3.5 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 2.5 % | 3.4 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 98 | 4.4 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 98 | 2.7 % | 4.2 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 98 | 4.2 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 98 | 2.5 % | 3.3 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 392 | 4.2 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 392 | 2.5 % | 3.3 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | rise_constraint | 7×7 | 196 | 17.1 % | 159.9 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | fall_constraint | 7×7 | 175 | 36.5 % | 97.4 % |
| DFFASRHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 196 | 17.1 % | 159.9 % |
| DFFASRHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 175 | 36.5 % | 97.4 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | rise_constraint | 7×7 | 170 | 38.1 % | 89.2 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | fall_constraint | 7×7 | 158 | 12.2 % | 79.8 % |
| DFFASRHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 170 | 38.1 % | 89.2 % |
| DFFASRHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 158 | 12.2 % | 79.8 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising when D * SETN | rise_constraint | 7×7 | 700 | 10.2 % | 26.1 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising | rise_constraint | 7×7 | 700 | 10.2 % | 26.1 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising when D * SETN | rise_constraint | 7×7 | 661 | 5.4 % | 15.1 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising | rise_constraint | 7×7 | 661 | 5.4 % | 15.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 447 | 42.6 % | 329.5 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 440 | 34.4 % | 123.7 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising | rise_constraint | 7×7 | 887 | 34.4 % | 123.7 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 418 | 21.9 % | 35.4 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 352 | 112.0 % | 298.4 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising | rise_constraint | 7×7 | 770 | 21.9 % | 35.4 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising when !D * RESETN | rise_constraint | 7×7 | 438 | 18.7 % | 67.3 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising | rise_constraint | 7×7 | 438 | 18.7 % | 67.3 % |
| DFFASRHQNx1 | CLK->SETN removal_rising when !D * RESETN | rise_constraint | 7×7 | 543 | 7.3 % | 102.1 % |
| DFFASRHQNx1 | CLK->SETN removal_rising | rise_constraint | 7×7 | 543 | 7.3 % | 102.1 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 468 | 5.1 % | 20.3 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 456 | 35.6 % | 113.9 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising | rise_constraint | 7×7 | 924 | 5.1 % | 20.3 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 458 | 31.1 % | 86.4 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 529 | 27.4 % | 121.1 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising | rise_constraint | 7×7 | 987 | 27.4 % | 121.1 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | rise_constraint | 7×1 | 68 | 1.9 % | 4.6 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | fall_constraint | 7×1 | 49 | 0.7 % | 6.1 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | rise_constraint | 7×1 | 65 | 1.7 % | 4.1 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | fall_constraint | 7×1 | 54 | 0.7 % | 9.2 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when !CLK * SETN | fall_constraint | 7×1 | 48 | 0.7 % | 8.3 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when CLK * SETN | fall_constraint | 7×1 | 47 | 0.7 % | 15.2 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when !CLK * RESETN | fall_constraint | 7×1 | 48 | 0.7 % | 13.5 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when CLK * RESETN | fall_constraint | 7×1 | 51 | 0.7 % | 5.3 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 0.8 % | 0.8 % |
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
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | rise_constraint | 7×7 | 252 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | fall_constraint | 7×7 | 220 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising | rise_constraint | 7×7 | 252 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising | fall_constraint | 7×7 | 220 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | rise_constraint | 7×7 | 202 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | fall_constraint | 7×7 | 198 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising | rise_constraint | 7×7 | 202 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising | fall_constraint | 7×7 | 198 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising when !D * !SET | fall_constraint | 7×7 | 484 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising | fall_constraint | 7×7 | 484 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET removal_rising when !D * !SET | fall_constraint | 7×7 | 469 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET removal_rising | fall_constraint | 7×7 | 469 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 508 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 484 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling | fall_constraint | 7×7 | 992 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 449 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 484 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling | fall_constraint | 7×7 | 933 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET recovery_rising when D * !RESET | fall_constraint | 7×7 | 716 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET recovery_rising | fall_constraint | 7×7 | 716 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET removal_rising when D * !RESET | fall_constraint | 7×7 | 755 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET removal_rising | fall_constraint | 7×7 | 755 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 495 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 487 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling | fall_constraint | 7×7 | 982 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 529 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 555 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling | fall_constraint | 7×7 | 1084 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | rise_constraint | 7×1 | 64 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | fall_constraint | 7×1 | 44 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | rise_constraint | 7×1 | 69 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | fall_constraint | 7×1 | 31 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when !CLK * !SET | rise_constraint | 7×1 | 65 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when CLK * !SET | rise_constraint | 7×1 | 65 | no shipped table |  |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when !CLK * !RESET | rise_constraint | 7×1 | 65 | no shipped table |  |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when CLK * !RESET | rise_constraint | 7×1 | 67 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | no shipped table |  |
| INVx1 | A->Y combinational | cell_rise | 7×7 | 49 | 2.8 % | 4.3 % |
| INVx1 | A->Y combinational | rise_transition | 7×7 | 49 | 1.3 % | 3.4 % |
| INVx1 | A->Y combinational | cell_fall | 7×7 | 49 | 5.2 % | 25.8 % |
| INVx1 | A->Y combinational | fall_transition | 7×7 | 49 | 2.4 % | 3.7 % |
| INVx1 | pin A | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| INVx1 | pin A | fall_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| BUFx2 | A->Y combinational | cell_rise | 7×7 | 49 | 4.6 % | 14.0 % |
| BUFx2 | A->Y combinational | rise_transition | 7×7 | 49 | 1.4 % | 4.0 % |
| BUFx2 | A->Y combinational | cell_fall | 7×7 | 49 | 4.1 % | 4.9 % |
| BUFx2 | A->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 4.0 % |
| BUFx2 | pin A | rise_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| BUFx2 | pin A | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| NAND2xp5 | A->Y combinational | cell_rise | 7×7 | 49 | 2.2 % | 3.7 % |
| NAND2xp5 | A->Y combinational | rise_transition | 7×7 | 49 | 1.2 % | 2.2 % |
| NAND2xp5 | A->Y combinational | cell_fall | 7×7 | 49 | 5.3 % | 47.2 % |
| NAND2xp5 | A->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 3.9 % |
| NAND2xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 2.6 % | 3.9 % |
| NAND2xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 1.6 % | 2.9 % |
| NAND2xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 5.2 % | 26.4 % |
| NAND2xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 2.3 % | 3.2 % |
| NAND2xp5 | pin A | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| NAND2xp5 | pin A | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| NAND2xp5 | pin B | rise_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| NAND2xp5 | pin B | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| NOR2xp33 | A->Y combinational | cell_rise | 7×7 | 49 | 2.3 % | 4.6 % |
| NOR2xp33 | A->Y combinational | rise_transition | 7×7 | 49 | 1.6 % | 3.0 % |
| NOR2xp33 | A->Y combinational | cell_fall | 7×7 | 49 | 4.0 % | 12.6 % |
| NOR2xp33 | A->Y combinational | fall_transition | 7×7 | 49 | 2.3 % | 3.3 % |
| NOR2xp33 | B->Y combinational | cell_rise | 7×7 | 49 | 2.6 % | 4.0 % |
| NOR2xp33 | B->Y combinational | rise_transition | 7×7 | 49 | 1.4 % | 2.4 % |
| NOR2xp33 | B->Y combinational | cell_fall | 7×7 | 49 | 4.2 % | 15.3 % |
| NOR2xp33 | B->Y combinational | fall_transition | 7×7 | 49 | 2.5 % | 4.0 % |
| NOR2xp33 | pin A | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| NOR2xp33 | pin A | fall_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| NOR2xp33 | pin B | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| NOR2xp33 | pin B | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| AND2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 4.0 % | 13.1 % |
| AND2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 1.7 % | 4.1 % |
| AND2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 3.7 % | 4.6 % |
| AND2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 4.4 % |
| AND2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 3.8 % | 17.6 % |
| AND2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 1.8 % | 4.2 % |
| AND2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 3.6 % | 4.3 % |
| AND2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 2.6 % | 3.9 % |
| AND2x2 | pin B | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| AND2x2 | pin B | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| AND2x2 | pin A | rise_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| AND2x2 | pin A | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| OR2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 3.9 % | 13.3 % |
| OR2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 1.6 % | 3.6 % |
| OR2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 3.8 % | 4.4 % |
| OR2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 2.7 % | 4.1 % |
| OR2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 3.8 % | 11.9 % |
| OR2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 1.6 % | 4.0 % |
| OR2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 3.6 % | 4.7 % |
| OR2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 2.7 % | 4.0 % |
| OR2x2 | pin B | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| OR2x2 | pin B | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| OR2x2 | pin A | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| OR2x2 | pin A | fall_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| XOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 4.1 % | 12.7 % |
| XOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 1.7 % | 3.1 % |
| XOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 3.5 % | 4.7 % |
| XOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 2.9 % | 4.2 % |
| XOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 2.2 % | 3.5 % |
| XOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 1.4 % | 2.0 % |
| XOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 5.3 % | 24.2 % |
| XOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 2.3 % | 2.8 % |
| XOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 4.2 % | 14.9 % |
| XOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 1.5 % | 2.7 % |
| XOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 3.7 % | 4.5 % |
| XOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 2.8 % | 4.0 % |
| XOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 2.3 % | 3.7 % |
| XOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 1.6 % | 3.1 % |
| XOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 4.5 % | 15.5 % |
| XOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 2.1 % | 2.8 % |
| XOR2xp5 | pin A | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| XOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| XOR2xp5 | pin B | rise_capacitance | 1 | 1 | 15.8 % | 15.8 % |
| XOR2xp5 | pin B | fall_capacitance | 1 | 1 | 4.9 % | 4.9 % |
| XNOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 2.3 % | 3.5 % |
| XNOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 1.4 % | 2.0 % |
| XNOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 5.3 % | 24.8 % |
| XNOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 2.4 % | 3.0 % |
| XNOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 4.9 % | 22.4 % |
| XNOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 1.8 % | 3.2 % |
| XNOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 3.8 % | 4.3 % |
| XNOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 2.6 % | 3.1 % |
| XNOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 2.3 % | 3.2 % |
| XNOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 1.3 % | 2.1 % |
| XNOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 5.2 % | 34.0 % |
| XNOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 2.4 % | 3.6 % |
| XNOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 4.9 % | 15.7 % |
| XNOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 1.9 % | 3.3 % |
| XNOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 3.8 % | 4.3 % |
| XNOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 2.5 % | 2.8 % |
| XNOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| XNOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| XNOR2xp5 | pin B | rise_capacitance | 1 | 1 | 5.4 % | 5.4 % |
| XNOR2xp5 | pin B | fall_capacitance | 1 | 1 | 14.5 % | 14.5 % |
| AOI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 2.4 % | 4.1 % |
| AOI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 1.4 % | 2.2 % |
| AOI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 5.8 % | 26.6 % |
| AOI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 2.3 % | 2.7 % |
| AOI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 2.6 % | 4.1 % |
| AOI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 1.5 % | 2.7 % |
| AOI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 16.2 % |
| AOI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 2.0 % | 2.7 % |
| AOI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 2.8 % | 3.6 % |
| AOI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 1.3 % | 2.3 % |
| AOI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 4.9 % | 18.8 % |
| AOI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 1.7 % | 2.9 % |
| AOI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| AOI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 2.8 % | 2.8 % |
| AOI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 0.5 % | 0.5 % |
| AOI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 0.5 % | 0.5 % |
| AOI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| AOI21xp5 | pin B | fall_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| OAI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 2.7 % | 4.0 % |
| OAI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 1.4 % | 2.3 % |
| OAI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 5.2 % | 15.8 % |
| OAI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 2.0 % | 2.7 % |
| OAI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 2.9 % | 3.6 % |
| OAI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 1.4 % | 2.5 % |
| OAI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 21.8 % |
| OAI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 2.1 % | 2.9 % |
| OAI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 2.8 % | 4.4 % |
| OAI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 4.5 % | 12.9 % |
| OAI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 5.6 % | 22.9 % |
| OAI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 2.3 % | 3.3 % |
| OAI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| OAI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| OAI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| OAI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 1.5 % | 1.5 % |
| OAI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| OAI21xp5 | pin B | fall_capacitance | 1 | 1 | 2.1 % | 2.1 % |
