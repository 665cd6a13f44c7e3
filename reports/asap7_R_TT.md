# Igra characterisation, asap7_R_TT

- kit: ASAP7 R flavour, TT corner, extracted netlist (asap7sc7p5t_28_R.sp)
- conditions: 25 C, 0.7 V (nominal and operating conditions of asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 0
- answered from cache: 29380
- ngspice solve time (s): 0.0
- Newton iterations per time point: 0.0
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 33.7
- jobs: 8
- stage wall times (s): recognise 1.4, confirm 1.1, capacitance 0.4, delay tables 4.5, constraint tables 8.0
- constraint criterion: Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (7 events), SDFHx2 (2 events), DFFASRHQNx1 (18 events), ASYNC_DFFHx1 (18 events), INVx1 (2 events), BUFx2 (2 events), NAND2xp5 (4 events), NOR2xp33 (4 events), AND2x2 (4 events), OR2x2 (4 events), XOR2xp5 (8 events), XNOR2xp5 (8 events), AOI21xp5 (10 events), OAI21xp5 (10 events), TIEHIx1 (0 events), TIELOx1 (0 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (AND2x2, AOI21xp5, BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, INVx1, NAND2xp5, NOR2xp33, OAI21xp5, OR2x2, SDFHx2, XNOR2xp5, XOR2xp5)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 42 | 5.6 % | 28.2 % |
| cell_rise | 41 | 4.6 % | 18.8 % |
| fall_capacitance | 39 | 2.1 % | 14.9 % |
| fall_transition | 42 | 4.2 % | 7.6 % |
| rise_capacitance | 39 | 1.8 % | 15.5 % |
| rise_transition | 41 | 2.6 % | 5.6 % |

Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per grid point, including the relaxed runs):

| timing_type | tables | median error | runs per point, mean | max |
|---|---|---|---|---|
| hold_falling | 4 | 14.1 % | 3.50 | 11 |
| hold_rising | 34 | 22.2 % | 3.75 | 13 |
| min_pulse_width | 27 | 1.7 % | 8.21 | 13 |
| non_seq_hold_rising | 6 | 23.3 % | 9.37 | 19 |
| non_seq_setup_rising | 6 | 30.8 % | 9.58 | 27 |
| recovery_rising | 4 | 10.6 % | 11.54 | 29 |
| removal_rising | 4 | 6.7 % | 12.36 | 36 |
| setup_falling | 4 | 14.0 % | 5.29 | 12 |
| setup_rising | 34 | 9.0 % | 3.98 | 15 |

Error per grid point, all tables of each kind:

```
cell_fall (2058 points)
      0–2 % |                                          0
      2–5 % | #######                                  381
     5–10 % | ##############################           1522
    10–20 % | ###                                      146
    20–50 % |                                          9
     ≥ 50 % |                                          0
cell_rise (2009 points)
      0–2 % |                                          15
      2–5 % | ##########################               1322
     5–10 % | ###########                              564
    10–20 % | ##                                       108
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_capacitance (39 points)
      0–2 % | ##################                       18
      2–5 % | ###################                      19
     5–10 % | #                                        1
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (2058 points)
      0–2 % | #                                        43
      2–5 % | ##################################       1725
     5–10 % | ######                                   290
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (39 points)
      0–2 % | #######################                  22
      2–5 % | ###############                          15
     5–10 % | #                                        1
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (2009 points)
      0–2 % | ######                                   280
      2–5 % | ##################################       1719
     5–10 % |                                          10
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
```

## Against the shipped tables, plain netlists (ASYNC_DFFHx1)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 9 | 33.4 % | 50.1 % |
| cell_rise | 8 | 24.4 % | 52.0 % |
| fall_capacitance | 4 | 56.9 % | 62.3 % |
| fall_transition | 9 | 13.0 % | 39.6 % |
| rise_capacitance | 4 | 56.9 % | 62.6 % |
| rise_transition | 8 | 6.4 % | 37.6 % |

Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per grid point, including the relaxed runs):

| timing_type | tables | median error | runs per point, mean | max |
|---|---|---|---|---|
| hold_rising | 4 | 63.2 % | 4.09 | 12 |
| min_pulse_width | 8 | 2.4 % | 7.07 | 12 |
| non_seq_hold_falling | 6 | 60.7 % | 10.31 | 21 |
| non_seq_setup_falling | 6 | 46.1 % | 10.27 | 21 |
| recovery_rising | 4 | 36.6 % | 12.31 | 30 |
| removal_rising | 4 | 50.5 % | 12.66 | 23 |
| setup_rising | 4 | 40.8 % | 4.41 | 16 |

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
    10–20 % | #######                                  68
    20–50 % | ##########################               250
     ≥ 50 % |                                          2
fall_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ##########                               1
     ≥ 50 % | ##############################           3
fall_transition (441 points)
      0–2 % | #########                                100
      2–5 % | #####                                    54
     5–10 % | #####                                    58
    10–20 % | ######                                   70
    20–50 % | ##############                           159
     ≥ 50 % |                                          0
rise_capacitance (4 points)
      0–2 % |                                          0
      2–5 % |                                          0
     5–10 % |                                          0
    10–20 % |                                          0
    20–50 % | ##########                               1
     ≥ 50 % | ##############################           3
rise_transition (392 points)
      0–2 % | #############                            131
      2–5 % | ####                                     38
     5–10 % | ####                                     40
    10–20 % | #######                                  67
    20–50 % | ############                             116
     ≥ 50 % |                                          0
```

## Off-grid check: 20 points no table saw

Direct ngspice runs of the independent check (igra verify's own plan, deck and measurement; the worst of every condition the group covers) against OpenSTA's interpolation of the written Liberty (report_dcalc, the group alone between its pins). Worst error: fall delay 1.29 %, fall transition 1.51 %, rise delay 1.15 %, rise transition 0.84 %

| cell | arc | slew | load | worst error |
|---|---|---|---|---|
| DLLx1 | CLK->Q | 31.1 | 16.3 | 0.55 % |
| AND2x2 | A->Y | 68.2 | 64.8 | 0.23 % |
| NOR2xp33 | B->Y | 172 | 0.695 | 0.91 % |
| DFFASRHQNx1 | SETN->QN when !CLK * D * !RESETN | 6.47 | 29.7 | 0.08 % |
| DHLx2 | D->Q | 34.4 | 50.4 | 0.24 % |
| OAI21xp5 | B->Y | 318 | 1.99 | 1.29 % |
| DFFASRHQNx1 | SETN->QN when !CLK * !D * RESETN | 5.73 | 11.1 | 0.59 % |
| BUFx2 | A->Y | 55.1 | 87.1 | 0.25 % |
| XOR2xp5 | B->Y when !A | 21 | 0.665 | 0.82 % |
| NOR2xp33 | B->Y | 11.2 | 6.47 | 0.22 % |
| OAI21xp5 | A2->Y | 98.2 | 8.31 | 0.90 % |
| DHLx2 | D->Q | 7.88 | 10 | 1.29 % |
| XOR2xp5 | B->Y when !A | 12.2 | 3.11 | 1.51 % |
| DFFASRHQNx1 | SETN->QN when CLK * RESETN | 7.63 | 22 | 0.35 % |
| DHLx2 | CLK->Q | 52.8 | 34.3 | 0.50 % |
| XOR2xp5 | B->Y when A | 10.2 | 10.9 | 0.22 % |
| DFFASRHQNx1 | SETN->QN when CLK * !RESETN | 8.91 | 0.773 | 1.44 % |
| DFFASRHQNx1 | CLK->QN | 9.29 | 4.29 | 0.81 % |
| DFFASRHQNx1 | RESETN->QN when !CLK * !D * SETN | 31.8 | 22.6 | 0.08 % |
| NOR2xp33 | A->Y | 32 | 3.31 | 0.90 % |

## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | cell_fall 33.4 %, fall_capacitance 56.9 %, rise_capacitance 56.9 % | ≤ 25 % | kit_median.plain |
| non_seq_setup_rising | DFFASRHQNx1 | extracted | 30.8 % | ≤ 25 % | kit_median.constraint |
| non_seq_hold_rising | DFFASRHQNx1 | extracted | 27.4 % (missed at R FF) | ≤ 25 % | kit_median.constraint |

A table kind whose median error misses the specification's bound (spec/bounds.toml, key beside it) at this flavour and corner is not written: a delay, transition or capacitance kind leaves out the cells that carry it, a constraint timing_type its arcs, an off-grid point beyond its bound its timing group. reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

Each cell's own median of its tables' median errors, beside the bound of its kind; where it is past that bound, the independent experiment of `igra verify` (its own deck, stimulus and measurement, ±δ at grid points for a constraint, direct runs for a delay) judges Igra's tables and the kit's tables of the same cell and kind at the same number of grid points.

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| AND2x2 | extracted | cell_fall | 2 | 5.5 % | ≤ 10 % |  |
| AND2x2 | extracted | cell_rise | 2 | 5.7 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_capacitance | 2 | 3.2 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_transition | 2 | 4.4 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_transition | 2 | 2.6 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_fall | 3 | 6.8 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_rise | 3 | 3.3 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_capacitance | 3 | 1.1 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_transition | 3 | 3.8 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_capacitance | 3 | 1.1 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_transition | 3 | 2.3 % | ≤ 10 % |  |
| ASYNC_DFFHx1 | plain | cell_fall | 9 | 33.4 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | cell_rise | 8 | 24.4 % | ≤ 25 % |  |
| ASYNC_DFFHx1 | plain | fall_capacitance | 4 | 56.9 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | fall_transition | 9 | 13.0 % | ≤ 25 % |  |
| ASYNC_DFFHx1 | plain | hold_rising | 4 | 63.2 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| ASYNC_DFFHx1 | plain | min_pulse_width | 8 | 2.4 % | ≤ 25 % |  |
| ASYNC_DFFHx1 | plain | non_seq_hold_falling | 6 | 60.7 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | non_seq_setup_falling | 6 | 46.1 % | ≤ 25 % | **past** Igra 3 of 3, kit 1 of 3 consistent |
| ASYNC_DFFHx1 | plain | recovery_rising | 4 | 36.6 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | removal_rising | 4 | 50.5 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | rise_capacitance | 4 | 56.9 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ASYNC_DFFHx1 | plain | rise_transition | 8 | 6.4 % | ≤ 25 % |  |
| ASYNC_DFFHx1 | plain | setup_rising | 4 | 40.8 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| BUFx2 | extracted | cell_fall | 1 | 5.4 % | ≤ 10 % |  |
| BUFx2 | extracted | cell_rise | 1 | 5.3 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_capacitance | 1 | 1.0 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_transition | 1 | 4.3 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_capacitance | 1 | 0.9 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_transition | 1 | 2.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_fall | 8 | 4.9 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_rise | 9 | 4.6 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_capacitance | 4 | 0.7 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_transition | 8 | 4.2 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | hold_rising | 4 | 20.7 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | min_pulse_width | 8 | 1.6 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | non_seq_hold_rising | 6 | 23.3 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | non_seq_setup_rising | 6 | 30.8 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| DFFASRHQNx1 | extracted | recovery_rising | 4 | 10.6 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | removal_rising | 4 | 6.7 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | rise_capacitance | 4 | 0.9 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_transition | 9 | 2.8 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | setup_rising | 4 | 17.8 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | cell_fall | 1 | 6.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_rise | 1 | 5.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_capacitance | 2 | 1.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_transition | 1 | 4.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | hold_rising | 2 | 20.5 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | min_pulse_width | 4 | 1.8 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | rise_capacitance | 2 | 2.0 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_transition | 1 | 3.2 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | setup_rising | 2 | 17.5 % | ≤ 25 % |  |
| DFFLQx4 | extracted | cell_fall | 1 | 5.4 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_rise | 1 | 5.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_capacitance | 2 | 2.5 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_transition | 1 | 4.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | hold_falling | 2 | 11.4 % | ≤ 25 % |  |
| DFFLQx4 | extracted | min_pulse_width | 4 | 0.7 % | ≤ 25 % |  |
| DFFLQx4 | extracted | rise_capacitance | 2 | 2.7 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_transition | 1 | 2.9 % | ≤ 10 % |  |
| DFFLQx4 | extracted | setup_falling | 2 | 14.6 % | ≤ 25 % |  |
| DHLx2 | extracted | cell_fall | 2 | 6.0 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_rise | 2 | 4.9 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_capacitance | 2 | 3.1 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_transition | 2 | 4.2 % | ≤ 10 % |  |
| DHLx2 | extracted | hold_falling | 2 | 19.9 % | ≤ 25 % |  |
| DHLx2 | extracted | min_pulse_width | 2 | 0.7 % | ≤ 25 % |  |
| DHLx2 | extracted | rise_capacitance | 2 | 3.1 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_transition | 2 | 2.6 % | ≤ 10 % |  |
| DHLx2 | extracted | setup_falling | 2 | 10.1 % | ≤ 25 % |  |
| DLLx1 | extracted | cell_fall | 2 | 5.2 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_rise | 2 | 4.5 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_capacitance | 2 | 3.1 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_transition | 2 | 4.2 % | ≤ 10 % |  |
| DLLx1 | extracted | hold_rising | 2 | 21.3 % | ≤ 25 % |  |
| DLLx1 | extracted | min_pulse_width | 2 | 1.8 % | ≤ 25 % |  |
| DLLx1 | extracted | rise_capacitance | 2 | 2.9 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_transition | 2 | 2.5 % | ≤ 10 % |  |
| DLLx1 | extracted | setup_rising | 2 | 17.2 % | ≤ 25 % |  |
| ICGx3 | extracted | cell_fall | 3 | 5.1 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_rise | 1 | 5.6 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_capacitance | 3 | 3.5 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_transition | 3 | 4.6 % | ≤ 10 % |  |
| ICGx3 | extracted | hold_rising | 8 | 38.2 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ICGx3 | extracted | min_pulse_width | 3 | 1.7 % | ≤ 25 % |  |
| ICGx3 | extracted | rise_capacitance | 3 | 1.3 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_transition | 1 | 2.9 % | ≤ 10 % |  |
| ICGx3 | extracted | setup_rising | 8 | 3.1 % | ≤ 25 % |  |
| INVx1 | extracted | cell_fall | 1 | 6.5 % | ≤ 10 % |  |
| INVx1 | extracted | cell_rise | 1 | 3.7 % | ≤ 10 % |  |
| INVx1 | extracted | fall_capacitance | 1 | 0.7 % | ≤ 10 % |  |
| INVx1 | extracted | fall_transition | 1 | 4.0 % | ≤ 10 % |  |
| INVx1 | extracted | rise_capacitance | 1 | 0.8 % | ≤ 10 % |  |
| INVx1 | extracted | rise_transition | 1 | 2.2 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_fall | 2 | 6.8 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_rise | 2 | 3.5 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_capacitance | 2 | 1.9 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_transition | 2 | 4.1 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_capacitance | 2 | 2.6 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_transition | 2 | 2.2 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_fall | 2 | 6.3 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_rise | 2 | 3.6 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_capacitance | 2 | 2.4 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_transition | 2 | 4.1 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_capacitance | 2 | 1.8 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_transition | 2 | 2.5 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_fall | 3 | 6.5 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_rise | 3 | 3.6 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_capacitance | 3 | 1.9 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_transition | 3 | 3.9 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_capacitance | 3 | 1.6 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_transition | 3 | 2.3 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_fall | 2 | 5.4 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_rise | 2 | 5.6 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_capacitance | 2 | 2.1 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_transition | 2 | 4.4 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_capacitance | 2 | 1.4 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_transition | 2 | 2.5 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_fall | 1 | 7.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_rise | 1 | 5.3 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_capacitance | 4 | 2.6 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_transition | 1 | 4.9 % | ≤ 10 % |  |
| SDFHx2 | extracted | hold_rising | 18 | 22.2 % | ≤ 25 % |  |
| SDFHx2 | extracted | min_pulse_width | 4 | 2.0 % | ≤ 25 % |  |
| SDFHx2 | extracted | rise_capacitance | 4 | 2.4 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_transition | 1 | 3.3 % | ≤ 10 % |  |
| SDFHx2 | extracted | setup_rising | 18 | 9.0 % | ≤ 25 % |  |
| XNOR2xp5 | extracted | cell_fall | 4 | 6.0 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | cell_rise | 4 | 4.5 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_capacitance | 2 | 8.9 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_transition | 4 | 4.3 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_capacitance | 2 | 4.7 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_transition | 4 | 2.6 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_fall | 4 | 6.0 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_rise | 4 | 4.1 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_capacitance | 2 | 4.3 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_transition | 4 | 4.2 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_capacitance | 2 | 8.8 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_transition | 4 | 2.4 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.3 % | 11.0 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 3.2 % | 3.9 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.9 % | 11.7 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.9 % | 6.4 % |
| DFFHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 196 | 14.8 % | 185.2 % |
| DFFHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 175 | 20.2 % | 51.8 % |
| DFFHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 173 | 29.9 % | 81.8 % |
| DFFHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 160 | 11.0 % | 43.5 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 57 | 0.7 % | 3.1 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 63 | 1.7 % | 4.2 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 55 | 2.2 % | 6.6 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 68 | 1.9 % | 12.1 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 5.6 % | 6.4 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.9 % | 5.2 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 5.4 % | 5.6 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.6 % | 5.6 % |
| DFFLQx4 | CLK->D setup_falling | rise_constraint | 7×7 | 189 | 13.7 % | 100.7 % |
| DFFLQx4 | CLK->D setup_falling | fall_constraint | 7×7 | 213 | 15.4 % | 71.3 % |
| DFFLQx4 | CLK->D hold_falling | rise_constraint | 7×7 | 172 | 8.5 % | 108.5 % |
| DFFLQx4 | CLK->D hold_falling | fall_constraint | 7×7 | 206 | 14.2 % | 71.9 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 45 | 0.7 % | 6.8 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 58 | 1.7 % | 3.1 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 50 | 0.7 % | 6.2 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 55 | 0.6 % | 2.1 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 5.6 % | 11.6 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 2.7 % | 3.4 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 7.2 % | 13.1 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 4.2 % | 5.3 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 4.3 % | 13.2 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 2.6 % | 4.6 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 4.9 % | 5.3 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 4.2 % | 5.4 % |
| DHLx2 | CLK->D setup_falling | rise_constraint | 7×7 | 319 | 14.3 % | 66.3 % |
| DHLx2 | CLK->D setup_falling | fall_constraint | 7×7 | 315 | 5.8 % | 22.0 % |
| DHLx2 | CLK->D hold_falling | rise_constraint | 7×7 | 161 | 25.9 % | 101.2 % |
| DHLx2 | CLK->D hold_falling | fall_constraint | 7×7 | 147 | 14.0 % | 63.8 % |
| DHLx2 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 52 | 0.7 % | 3.6 % |
| DHLx2 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 53 | 0.7 % | 5.6 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| DHLx2 | pin D | rise_capacitance | 1 | 1 | 4.9 % | 4.9 % |
| DHLx2 | pin D | fall_capacitance | 1 | 1 | 4.8 % | 4.8 % |
| DLLx1 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 4.7 % | 6.0 % |
| DLLx1 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 2.6 % | 3.9 % |
| DLLx1 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 5.6 % | 6.4 % |
| DLLx1 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 4.2 % | 5.0 % |
| DLLx1 | D->Q combinational | cell_rise | 7×7 | 49 | 4.3 % | 14.0 % |
| DLLx1 | D->Q combinational | rise_transition | 7×7 | 49 | 2.5 % | 4.4 % |
| DLLx1 | D->Q combinational | cell_fall | 7×7 | 49 | 4.8 % | 5.1 % |
| DLLx1 | D->Q combinational | fall_transition | 7×7 | 49 | 4.2 % | 5.5 % |
| DLLx1 | CLK->D setup_rising | rise_constraint | 7×7 | 258 | 12.8 % | 32.1 % |
| DLLx1 | CLK->D setup_rising | fall_constraint | 7×7 | 204 | 21.7 % | 136.8 % |
| DLLx1 | CLK->D hold_rising | rise_constraint | 7×7 | 140 | 23.6 % | 106.1 % |
| DLLx1 | CLK->D hold_rising | fall_constraint | 7×7 | 151 | 19.0 % | 76.4 % |
| DLLx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 67 | 1.7 % | 11.5 % |
| DLLx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 69 | 1.9 % | 5.9 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 4.6 % | 4.6 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 4.0 % | 4.0 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 5.1 % | 5.4 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 4.2 % | 5.8 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 147 | 5.1 % | 5.5 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 147 | 4.6 % | 6.1 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 147 | 5.6 % | 15.1 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 147 | 2.9 % | 4.9 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 196 | 5.3 % | 6.8 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 196 | 4.7 % | 7.6 % |
| ICGx3 | CLK->ENA setup_rising when !SE | rise_constraint | 7×7 | 160 | 2.7 % | 9.9 % |
| ICGx3 | CLK->ENA setup_rising when !SE | fall_constraint | 7×7 | 318 | 3.1 % | 27.5 % |
| ICGx3 | CLK->ENA setup_rising | rise_constraint | 7×7 | 160 | 2.7 % | 9.9 % |
| ICGx3 | CLK->ENA setup_rising | fall_constraint | 7×7 | 318 | 3.1 % | 27.5 % |
| ICGx3 | CLK->ENA hold_rising when !SE | rise_constraint | 7×7 | 306 | 63.8 % | 194.7 % |
| ICGx3 | CLK->ENA hold_rising when !SE | fall_constraint | 7×7 | 143 | 13.2 % | 52.2 % |
| ICGx3 | CLK->ENA hold_rising | rise_constraint | 7×7 | 306 | 63.8 % | 194.7 % |
| ICGx3 | CLK->ENA hold_rising | fall_constraint | 7×7 | 143 | 13.2 % | 52.2 % |
| ICGx3 | CLK->SE setup_rising when !ENA | rise_constraint | 7×7 | 160 | 3.0 % | 11.4 % |
| ICGx3 | CLK->SE setup_rising when !ENA | fall_constraint | 7×7 | 315 | 3.1 % | 22.0 % |
| ICGx3 | CLK->SE setup_rising | rise_constraint | 7×7 | 160 | 3.0 % | 11.4 % |
| ICGx3 | CLK->SE setup_rising | fall_constraint | 7×7 | 315 | 3.1 % | 22.0 % |
| ICGx3 | CLK->SE hold_rising when !ENA | rise_constraint | 7×7 | 307 | 62.7 % | 199.4 % |
| ICGx3 | CLK->SE hold_rising when !ENA | fall_constraint | 7×7 | 137 | 13.8 % | 48.0 % |
| ICGx3 | CLK->SE hold_rising | rise_constraint | 7×7 | 307 | 62.7 % | 199.4 % |
| ICGx3 | CLK->SE hold_rising | fall_constraint | 7×7 | 137 | 13.8 % | 48.0 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | rise_constraint | 7×1 | 144 | 0.7 % | 0.7 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | fall_constraint | 7×1 | 148 | 1.7 % | 5.6 % |
| ICGx3 | CLK->CLK min_pulse_width when !ENA * !SE | fall_constraint | 7×1 | 65 | 1.7 % | 5.1 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.3 % | 10.5 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 3.3 % | 4.3 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 7.1 % | 11.3 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.9 % | 5.9 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | rise_constraint | 7×7 | 201 | 11.8 % | 153.9 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | fall_constraint | 7×7 | 156 | 16.8 % | 109.9 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | rise_constraint | 7×7 | 142 | 8.3 % | 133.8 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | fall_constraint | 7×7 | 167 | 3.4 % | 24.0 % |
| SDFHx2 | CLK->SE setup_rising | rise_constraint | 7×7 | 343 | 8.3 % | 153.9 % |
| SDFHx2 | CLK->SE setup_rising | fall_constraint | 7×7 | 323 | 3.4 % | 24.0 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | rise_constraint | 7×7 | 175 | 22.8 % | 88.0 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | fall_constraint | 7×7 | 168 | 26.2 % | 94.1 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | rise_constraint | 7×7 | 153 | 13.9 % | 120.0 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | fall_constraint | 7×7 | 164 | 7.3 % | 16.6 % |
| SDFHx2 | CLK->SE hold_rising | rise_constraint | 7×7 | 328 | 37.1 % | 120.0 % |
| SDFHx2 | CLK->SE hold_rising | fall_constraint | 7×7 | 332 | 26.2 % | 94.1 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | rise_constraint | 7×7 | 198 | 6.2 % | 93.1 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | fall_constraint | 7×7 | 154 | 17.4 % | 135.0 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | rise_constraint | 7×7 | 196 | 5.5 % | 114.0 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | fall_constraint | 7×7 | 157 | 8.8 % | 180.7 % |
| SDFHx2 | CLK->D setup_rising | rise_constraint | 7×7 | 394 | 5.9 % | 110.7 % |
| SDFHx2 | CLK->D setup_rising | fall_constraint | 7×7 | 311 | 8.8 % | 180.7 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | rise_constraint | 7×7 | 203 | 17.4 % | 65.3 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | fall_constraint | 7×7 | 177 | 32.1 % | 122.1 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | rise_constraint | 7×7 | 195 | 16.6 % | 87.9 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | fall_constraint | 7×7 | 166 | 30.3 % | 93.5 % |
| SDFHx2 | CLK->D hold_rising | rise_constraint | 7×7 | 398 | 23.2 % | 65.3 % |
| SDFHx2 | CLK->D hold_rising | fall_constraint | 7×7 | 343 | 24.3 % | 94.0 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | rise_constraint | 7×7 | 209 | 10.7 % | 128.3 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | fall_constraint | 7×7 | 163 | 17.0 % | 113.1 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | rise_constraint | 7×7 | 202 | 9.2 % | 132.3 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | fall_constraint | 7×7 | 159 | 10.3 % | 156.0 % |
| SDFHx2 | CLK->SI setup_rising | rise_constraint | 7×7 | 411 | 9.9 % | 132.3 % |
| SDFHx2 | CLK->SI setup_rising | fall_constraint | 7×7 | 322 | 10.3 % | 156.0 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | rise_constraint | 7×7 | 192 | 20.7 % | 97.7 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | fall_constraint | 7×7 | 166 | 21.5 % | 69.0 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | rise_constraint | 7×7 | 183 | 12.5 % | 75.9 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | fall_constraint | 7×7 | 165 | 31.1 % | 115.6 % |
| SDFHx2 | CLK->SI hold_rising | rise_constraint | 7×7 | 375 | 20.7 % | 97.7 % |
| SDFHx2 | CLK->SI hold_rising | fall_constraint | 7×7 | 331 | 21.5 % | 69.0 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | rise_constraint | 7×1 | 182 | 0.7 % | 4.7 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | fall_constraint | 7×1 | 225 | 0.5 % | 4.2 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | rise_constraint | 7×1 | 221 | 6.4 % | 11.7 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | fall_constraint | 7×1 | 245 | 3.3 % | 7.1 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 6.2 % | 11.6 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 3.1 % | 4.2 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 7.5 % | 11.4 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 5.5 % | 7.1 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 4.0 % | 4.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 2.8 % | 4.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 4.0 % | 4.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 2.8 % | 4.5 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 98 | 4.4 % | 5.1 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 98 | 3.3 % | 4.7 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 196 | 4.4 % | 5.1 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 196 | 3.3 % | 4.7 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 4.6 % | 12.6 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 2.8 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 4.6 % | 12.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 2.4 % | 4.3 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 98 | 5.8 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 98 | 2.8 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 196 | 5.8 % | 12.1 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 196 | 2.8 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 4.2 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 4.2 % | 5.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 4.3 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 4.1 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 4.1 % | 4.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 4.1 % | 5.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 4.1 % | 4.9 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 4.2 % | 5.3 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 98 | 5.7 % | 6.5 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 98 | 4.4 % | 6.2 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 98 | 5.5 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 98 | 4.1 % | 5.0 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 392 | 5.5 % | 6.3 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 392 | 4.1 % | 5.0 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | rise_constraint | 7×7 | 193 | 9.7 % | 181.4 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | fall_constraint | 7×7 | 175 | 25.9 % | 121.6 % |
| DFFASRHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 193 | 9.7 % | 181.4 % |
| DFFASRHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 175 | 25.9 % | 121.6 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | rise_constraint | 7×7 | 174 | 29.0 % | 87.8 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | fall_constraint | 7×7 | 162 | 12.4 % | 59.2 % |
| DFFASRHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 174 | 29.0 % | 87.8 % |
| DFFASRHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 162 | 12.4 % | 59.2 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising when D * SETN | rise_constraint | 7×7 | 694 | 8.8 % | 34.8 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising | rise_constraint | 7×7 | 694 | 8.8 % | 34.8 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising when D * SETN | rise_constraint | 7×7 | 644 | 5.5 % | 10.3 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising | rise_constraint | 7×7 | 644 | 5.5 % | 10.3 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 429 | 64.9 % | 151.8 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 517 | 30.8 % | 208.0 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising | rise_constraint | 7×7 | 946 | 30.8 % | 208.0 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 410 | 21.2 % | 35.7 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 412 | 88.1 % | 328.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising | rise_constraint | 7×7 | 822 | 21.2 % | 35.7 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising when !D * RESETN | rise_constraint | 7×7 | 437 | 12.3 % | 52.6 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising | rise_constraint | 7×7 | 437 | 12.3 % | 52.6 % |
| DFFASRHQNx1 | CLK->SETN removal_rising when !D * RESETN | rise_constraint | 7×7 | 567 | 7.9 % | 71.9 % |
| DFFASRHQNx1 | CLK->SETN removal_rising | rise_constraint | 7×7 | 567 | 7.9 % | 71.9 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 469 | 6.3 % | 20.1 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 463 | 31.8 % | 110.0 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising | rise_constraint | 7×7 | 932 | 6.3 % | 20.1 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 466 | 23.1 % | 87.6 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 549 | 23.5 % | 182.8 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising | rise_constraint | 7×7 | 1015 | 23.5 % | 182.8 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | rise_constraint | 7×1 | 46 | 0.7 % | 3.4 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | fall_constraint | 7×1 | 64 | 1.7 % | 8.5 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | rise_constraint | 7×1 | 55 | 0.9 % | 6.3 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | fall_constraint | 7×1 | 64 | 2.1 % | 4.1 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when !CLK * SETN | fall_constraint | 7×1 | 60 | 1.6 % | 4.1 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when CLK * SETN | fall_constraint | 7×1 | 58 | 1.6 % | 6.6 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when !CLK * RESETN | fall_constraint | 7×1 | 62 | 1.7 % | 6.2 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when CLK * RESETN | fall_constraint | 7×1 | 70 | 1.8 % | 8.7 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 0.0 % | 0.0 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.2 % | 3.2 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.2 % | 0.2 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 1.2 % | 1.2 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 38.7 % | 52.0 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 13.1 % | 37.6 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 35.5 % | 46.1 % |
| ASYNC_DFFHx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 17.6 % | 38.3 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | cell_fall | 7×7 | 49 | 32.3 % | 44.8 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * !D * !SET | fall_transition | 7×7 | 49 | 9.7 % | 37.1 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | cell_fall | 7×7 | 49 | 32.3 % | 44.8 % |
| ASYNC_DFFHx1 | RESET->QN clear when !CLK * D * !SET | fall_transition | 7×7 | 49 | 9.6 % | 37.0 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | cell_fall | 7×7 | 98 | 38.7 % | 50.1 % |
| ASYNC_DFFHx1 | RESET->QN clear when CLK * !SET | fall_transition | 7×7 | 98 | 13.2 % | 39.6 % |
| ASYNC_DFFHx1 | RESET->QN clear | cell_fall | 7×7 | 196 | 33.4 % | 50.1 % |
| ASYNC_DFFHx1 | RESET->QN clear | fall_transition | 7×7 | 196 | 13.2 % | 39.6 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | cell_rise | 7×7 | 49 | 22.3 % | 38.9 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * !RESET | rise_transition | 7×7 | 49 | 6.0 % | 31.0 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | cell_rise | 7×7 | 49 | 21.6 % | 40.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * !D * RESET | rise_transition | 7×7 | 49 | 4.5 % | 30.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | cell_rise | 7×7 | 49 | 22.0 % | 38.3 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * !RESET | rise_transition | 7×7 | 49 | 6.0 % | 31.6 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | cell_rise | 7×7 | 49 | 21.2 % | 39.7 % |
| ASYNC_DFFHx1 | SET->QN preset when !CLK * D * RESET | rise_transition | 7×7 | 49 | 4.5 % | 29.9 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | cell_rise | 7×7 | 98 | 27.4 % | 43.7 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * !RESET | rise_transition | 7×7 | 98 | 10.1 % | 33.2 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | cell_rise | 7×7 | 98 | 26.5 % | 45.1 % |
| ASYNC_DFFHx1 | SET->QN preset when CLK * RESET | rise_transition | 7×7 | 98 | 6.8 % | 35.0 % |
| ASYNC_DFFHx1 | SET->QN preset | cell_rise | 7×7 | 392 | 27.4 % | 43.7 % |
| ASYNC_DFFHx1 | SET->QN preset | rise_transition | 7×7 | 392 | 10.1 % | 33.2 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | cell_fall | 7×7 | 49 | 29.8 % | 44.7 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * !D * RESET | fall_transition | 7×7 | 49 | 9.7 % | 36.6 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | cell_fall | 7×7 | 49 | 29.1 % | 44.8 % |
| ASYNC_DFFHx1 | SET->QN clear when !CLK * D * RESET | fall_transition | 7×7 | 49 | 9.8 % | 36.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | cell_fall | 7×7 | 98 | 33.7 % | 48.8 % |
| ASYNC_DFFHx1 | SET->QN clear when CLK * RESET | fall_transition | 7×7 | 98 | 13.0 % | 39.2 % |
| ASYNC_DFFHx1 | SET->QN clear | cell_fall | 7×7 | 196 | 33.7 % | 48.8 % |
| ASYNC_DFFHx1 | SET->QN clear | fall_transition | 7×7 | 196 | 13.0 % | 39.2 % |
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | rise_constraint | 7×7 | 238 | 40.9 % | 66.3 % |
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | fall_constraint | 7×7 | 194 | 40.7 % | 128.7 % |
| ASYNC_DFFHx1 | CLK->D setup_rising | rise_constraint | 7×7 | 238 | 40.9 % | 66.3 % |
| ASYNC_DFFHx1 | CLK->D setup_rising | fall_constraint | 7×7 | 194 | 40.7 % | 128.7 % |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | rise_constraint | 7×7 | 196 | 79.1 % | 173.8 % |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | fall_constraint | 7×7 | 205 | 47.4 % | 133.1 % |
| ASYNC_DFFHx1 | CLK->D hold_rising | rise_constraint | 7×7 | 196 | 79.1 % | 173.8 % |
| ASYNC_DFFHx1 | CLK->D hold_rising | fall_constraint | 7×7 | 205 | 47.4 % | 133.1 % |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising when !D * !SET | fall_constraint | 7×7 | 482 | 46.0 % | 60.4 % |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising | fall_constraint | 7×7 | 482 | 46.0 % | 60.4 % |
| ASYNC_DFFHx1 | CLK->RESET removal_rising when !D * !SET | fall_constraint | 7×7 | 484 | 49.9 % | 70.7 % |
| ASYNC_DFFHx1 | CLK->RESET removal_rising | fall_constraint | 7×7 | 484 | 49.9 % | 70.7 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 529 | 19.9 % | 82.3 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 488 | 66.3 % | 108.0 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling | fall_constraint | 7×7 | 1017 | 66.3 % | 108.0 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 425 | 50.4 % | 65.8 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 491 | 100.0 % | 123.4 % |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling | fall_constraint | 7×7 | 916 | 55.2 % | 65.8 % |
| ASYNC_DFFHx1 | CLK->SET recovery_rising when D * !RESET | fall_constraint | 7×7 | 724 | 27.1 % | 96.8 % |
| ASYNC_DFFHx1 | CLK->SET recovery_rising | fall_constraint | 7×7 | 724 | 27.1 % | 96.8 % |
| ASYNC_DFFHx1 | CLK->SET removal_rising when D * !RESET | fall_constraint | 7×7 | 757 | 51.2 % | 140.8 % |
| ASYNC_DFFHx1 | CLK->SET removal_rising | fall_constraint | 7×7 | 757 | 51.2 % | 140.8 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 485 | 40.4 % | 63.5 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 510 | 51.7 % | 127.6 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling | fall_constraint | 7×7 | 995 | 40.4 % | 63.5 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 549 | 29.6 % | 67.0 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 555 | 66.3 % | 117.3 % |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling | fall_constraint | 7×7 | 1104 | 66.3 % | 117.3 % |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | rise_constraint | 7×1 | 43 | 0.7 % | 55.9 % |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | fall_constraint | 7×1 | 65 | 4.1 % | 64.6 % |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | rise_constraint | 7×1 | 50 | 11.6 % | 56.0 % |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | fall_constraint | 7×1 | 64 | 4.2 % | 65.1 % |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when !CLK * !SET | rise_constraint | 7×1 | 45 | 0.7 % | 52.9 % |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when CLK * !SET | rise_constraint | 7×1 | 37 | 0.7 % | 56.8 % |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when !CLK * !RESET | rise_constraint | 7×1 | 41 | 0.7 % | 40.5 % |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when CLK * !RESET | rise_constraint | 7×1 | 51 | 11.6 % | 56.6 % |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | 54.2 % | 54.2 % |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | 54.5 % | 54.5 % |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | 44.6 % | 44.6 % |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | 45.0 % | 45.0 % |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | 59.5 % | 59.5 % |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | 59.4 % | 59.4 % |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | 62.6 % | 62.6 % |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | 62.3 % | 62.3 % |
| INVx1 | A->Y combinational | cell_rise | 7×7 | 49 | 3.7 % | 5.0 % |
| INVx1 | A->Y combinational | rise_transition | 7×7 | 49 | 2.2 % | 5.0 % |
| INVx1 | A->Y combinational | cell_fall | 7×7 | 49 | 6.5 % | 21.5 % |
| INVx1 | A->Y combinational | fall_transition | 7×7 | 49 | 4.0 % | 6.2 % |
| INVx1 | pin A | rise_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| INVx1 | pin A | fall_capacitance | 1 | 1 | 0.7 % | 0.7 % |
| BUFx2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.3 % | 14.2 % |
| BUFx2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 5.2 % |
| BUFx2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 5.9 % |
| BUFx2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.3 % | 5.8 % |
| BUFx2 | pin A | rise_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| BUFx2 | pin A | fall_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| NAND2xp5 | A->Y combinational | cell_rise | 7×7 | 49 | 3.4 % | 4.4 % |
| NAND2xp5 | A->Y combinational | rise_transition | 7×7 | 49 | 2.1 % | 3.9 % |
| NAND2xp5 | A->Y combinational | cell_fall | 7×7 | 49 | 6.7 % | 28.2 % |
| NAND2xp5 | A->Y combinational | fall_transition | 7×7 | 49 | 4.4 % | 5.4 % |
| NAND2xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 3.5 % | 4.7 % |
| NAND2xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 2.2 % | 4.6 % |
| NAND2xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 6.9 % | 21.5 % |
| NAND2xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 3.7 % | 5.4 % |
| NAND2xp5 | pin A | rise_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| NAND2xp5 | pin A | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
| NAND2xp5 | pin B | rise_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| NAND2xp5 | pin B | fall_capacitance | 1 | 1 | 1.7 % | 1.7 % |
| NOR2xp33 | A->Y combinational | cell_rise | 7×7 | 49 | 3.3 % | 5.3 % |
| NOR2xp33 | A->Y combinational | rise_transition | 7×7 | 49 | 2.6 % | 4.5 % |
| NOR2xp33 | A->Y combinational | cell_fall | 7×7 | 49 | 5.9 % | 13.8 % |
| NOR2xp33 | A->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 5.5 % |
| NOR2xp33 | B->Y combinational | cell_rise | 7×7 | 49 | 4.0 % | 5.9 % |
| NOR2xp33 | B->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 4.1 % |
| NOR2xp33 | B->Y combinational | cell_fall | 7×7 | 49 | 6.7 % | 15.9 % |
| NOR2xp33 | B->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 6.0 % |
| NOR2xp33 | pin A | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| NOR2xp33 | pin A | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| NOR2xp33 | pin B | rise_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| NOR2xp33 | pin B | fall_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| AND2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 5.6 % | 14.0 % |
| AND2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 2.6 % | 5.0 % |
| AND2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 5.5 % | 6.2 % |
| AND2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 4.4 % | 5.9 % |
| AND2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.8 % | 16.3 % |
| AND2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.7 % | 4.9 % |
| AND2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.6 % | 6.3 % |
| AND2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.4 % | 5.8 % |
| AND2x2 | pin B | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| AND2x2 | pin B | fall_capacitance | 1 | 1 | 2.3 % | 2.3 % |
| AND2x2 | pin A | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| AND2x2 | pin A | fall_capacitance | 1 | 1 | 4.2 % | 4.2 % |
| OR2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 5.5 % | 13.4 % |
| OR2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 5.4 % |
| OR2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 6.2 % |
| OR2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 4.3 % | 6.1 % |
| OR2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 5.6 % | 12.6 % |
| OR2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 5.6 % |
| OR2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 5.4 % | 6.1 % |
| OR2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 4.5 % | 6.1 % |
| OR2x2 | pin B | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| OR2x2 | pin B | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| OR2x2 | pin A | rise_capacitance | 1 | 1 | 1.3 % | 1.3 % |
| OR2x2 | pin A | fall_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| XOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 5.1 % | 13.3 % |
| XOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 2.5 % | 3.7 % |
| XOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 5.1 % | 5.8 % |
| XOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 4.7 % | 6.0 % |
| XOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 3.1 % | 4.2 % |
| XOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 2.3 % | 3.7 % |
| XOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 6.7 % | 20.3 % |
| XOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 3.9 % | 4.6 % |
| XOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 5.0 % | 14.3 % |
| XOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 2.3 % | 3.3 % |
| XOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 5.4 % | 6.0 % |
| XOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 4.5 % | 5.8 % |
| XOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 3.2 % | 4.5 % |
| XOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 2.6 % | 4.1 % |
| XOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 6.6 % | 16.0 % |
| XOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 3.6 % | 4.8 % |
| XOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| XOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| XOR2xp5 | pin B | rise_capacitance | 1 | 1 | 15.5 % | 15.5 % |
| XOR2xp5 | pin B | fall_capacitance | 1 | 1 | 6.2 % | 6.2 % |
| XNOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 3.2 % | 4.4 % |
| XNOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 2.3 % | 3.6 % |
| XNOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 6.7 % | 20.7 % |
| XNOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 4.2 % | 4.8 % |
| XNOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 5.6 % | 18.8 % |
| XNOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 2.9 % | 4.6 % |
| XNOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 5.3 % | 5.9 % |
| XNOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 4.4 % | 5.3 % |
| XNOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 3.5 % | 4.3 % |
| XNOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 2.2 % | 3.5 % |
| XNOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 6.7 % | 23.7 % |
| XNOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 4.3 % | 5.2 % |
| XNOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 5.9 % | 15.7 % |
| XNOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 2.8 % | 4.5 % |
| XNOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 5.4 % | 5.9 % |
| XNOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 4.2 % | 4.7 % |
| XNOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| XNOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.9 % | 2.9 % |
| XNOR2xp5 | pin B | rise_capacitance | 1 | 1 | 6.8 % | 6.8 % |
| XNOR2xp5 | pin B | fall_capacitance | 1 | 1 | 14.9 % | 14.9 % |
| AOI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 3.2 % | 4.3 % |
| AOI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 3.7 % |
| AOI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 6.8 % | 22.0 % |
| AOI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 4.1 % | 4.8 % |
| AOI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 3.3 % | 4.4 % |
| AOI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 2.5 % | 4.0 % |
| AOI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 6.8 % | 16.8 % |
| AOI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 3.8 % | 4.7 % |
| AOI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 3.6 % | 4.4 % |
| AOI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 2.3 % | 3.8 % |
| AOI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 5.8 % | 16.3 % |
| AOI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 3.2 % | 4.5 % |
| AOI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| AOI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| AOI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 0.5 % | 0.5 % |
| AOI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 0.6 % | 0.6 % |
| AOI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| AOI21xp5 | pin B | fall_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| OAI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 3.3 % | 4.6 % |
| OAI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 2.4 % | 3.8 % |
| OAI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 6.5 % | 16.4 % |
| OAI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 3.7 % | 4.7 % |
| OAI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 3.6 % | 4.5 % |
| OAI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 2.3 % | 3.6 % |
| OAI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 6.9 % | 19.7 % |
| OAI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 3.9 % | 5.3 % |
| OAI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 4.7 % | 9.1 % |
| OAI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 1.6 % | 3.4 % |
| OAI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 6.5 % | 20.0 % |
| OAI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 4.2 % | 4.7 % |
| OAI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| OAI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| OAI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| OAI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| OAI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| OAI21xp5 | pin B | fall_capacitance | 1 | 1 | 1.9 % | 1.9 % |
