# Igra characterisation, asap7_R_SS

- kit: ASAP7 R flavour, SS corner, extracted netlist (asap7sc7p5t_28_R.sp)
- conditions: 100 C, 0.63 V (nominal and operating conditions of asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 0
- answered from cache: 29346
- ngspice solve time (s): 0.0
- Newton iterations per time point: 0.0
- heavy runs (over 8 iterations per time point): 0
- wall time (s): 28.4
- jobs: 8
- stage wall times (s): recognise 1.7, confirm 1.1, capacitance 0.4, delay tables 4.4, constraint tables 9.0
- constraint criterion: Constraints (setup, hold, recovery, removal, non_seq_*, min_pulse_width): the smallest time between the two edges for which the output ends within 10 % of VDD of the rail the cell must reach and, where it switches, its delay is at most 10 % above the delay with that time relaxed (where it must not switch, it never strays more than 10 % of VDD from its rail); a metastable run fails. A pulse (min_pulse_width) must also reach within 10 % of VDD of its rail at the pin. Found by search to 0.1 ps. A setup is measured with the hold relaxed (the data stays), a hold with the setup relaxed. A check that releases an asynchronous pin holds the worst over every history before the release (asserted from the start, or after the cell held 0 or 1; each without and with a clock pulse during the assertion).
- recognised behaviour confirmed at transistor level: DFFHQNx1 (2 events), DFFLQx4 (2 events), DHLx2 (4 events), DLLx1 (4 events), ICGx3 (7 events), SDFHx2 (2 events), DFFASRHQNx1 (18 events), ASYNC_DFFHx1 (18 events), INVx1 (2 events), BUFx2 (2 events), NAND2xp5 (4 events), NOR2xp33 (4 events), AND2x2 (4 events), OR2x2 (4 events), XOR2xp5 (8 events), XNOR2xp5 (8 events), AOI21xp5 (10 events), OAI21xp5 (10 events), TIEHIx1 (0 events), TIELOx1 (0 events) (measured events in the .json)

## Against the shipped tables, extracted netlists (AND2x2, AOI21xp5, BUFx2, DFFASRHQNx1, DFFHQNx1, DFFLQx4, DHLx2, DLLx1, ICGx3, INVx1, NAND2xp5, NOR2xp33, OAI21xp5, OR2x2, SDFHx2, XNOR2xp5, XOR2xp5)

Error = |Igra − shipped| / |shipped| per grid point. Per table kind: the median of the tables' median errors, and the worst point of any table.

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 42 | 7.8 % | 23.5 % |
| cell_rise | 41 | 6.4 % | 17.2 % |
| fall_capacitance | 39 | 3.6 % | 14.7 % |
| fall_transition | 42 | 7.0 % | 9.6 % |
| rise_capacitance | 39 | 2.6 % | 14.3 % |
| rise_transition | 41 | 3.9 % | 7.6 % |

Constraints, per timing_type (error relative to max(|shipped|, 5 ps); search runs per grid point, including the relaxed runs):

| timing_type | tables | median error | runs per point, mean | max |
|---|---|---|---|---|
| hold_falling | 4 | 11.3 % | 3.44 | 12 |
| hold_rising | 34 | 21.1 % | 3.75 | 13 |
| min_pulse_width | 27 | 2.4 % | 7.85 | 15 |
| non_seq_hold_rising | 6 | 21.0 % | 9.89 | 21 |
| non_seq_setup_rising | 6 | 21.3 % | 9.99 | 27 |
| recovery_rising | 4 | 12.1 % | 11.88 | 34 |
| removal_rising | 4 | 6.8 % | 12.07 | 34 |
| setup_falling | 4 | 9.6 % | 5.27 | 12 |
| setup_rising | 34 | 7.8 % | 3.81 | 16 |

Error per grid point, all tables of each kind:

```
cell_fall (2058 points)
      0–2 % |                                          0
      2–5 % |                                          23
     5–10 % | ####################################     1837
    10–20 % | ####                                     194
    20–50 % |                                          4
     ≥ 50 % |                                          0
cell_rise (2009 points)
      0–2 % |                                          4
      2–5 % | ###############                          764
     5–10 % | ######################                   1111
    10–20 % | ###                                      130
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_capacitance (39 points)
      0–2 % | #####                                    5
      2–5 % | ##########################               25
     5–10 % | #######                                  7
    10–20 % | ##                                       2
    20–50 % |                                          0
     ≥ 50 % |                                          0
fall_transition (2058 points)
      0–2 % |                                          7
      2–5 % | #####                                    244
     5–10 % | ###################################      1807
    10–20 % |                                          0
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_capacitance (39 points)
      0–2 % | ##############                           14
      2–5 % | #####################                    20
     5–10 % | ####                                     4
    10–20 % | #                                        1
    20–50 % |                                          0
     ≥ 50 % |                                          0
rise_transition (2009 points)
      0–2 % | #                                        41
      2–5 % | ################################         1599
     5–10 % | #######                                  369
    10–20 % |                                          0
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
| hold_rising | 4 | no shipped table | 3.97 | 9 |
| min_pulse_width | 8 | no shipped table | 8.12 | 14 |
| non_seq_hold_falling | 6 | no shipped table | 10.26 | 22 |
| non_seq_setup_falling | 6 | no shipped table | 10.27 | 23 |
| recovery_rising | 4 | no shipped table | 12.17 | 27 |
| removal_rising | 4 | no shipped table | 12.70 | 28 |
| setup_rising | 4 | no shipped table | 4.06 | 9 |

Error per grid point, all tables of each kind:

```
```

## Off-grid check: 20 points no table saw

Direct ngspice runs of the independent check (igra verify's own plan, deck and measurement; the worst of every condition the group covers) against OpenSTA's interpolation of the written Liberty (report_dcalc, the group alone between its pins). Worst error: fall delay 1.13 %, fall transition 2.40 %, rise delay 1.28 %, rise transition 0.65 %

| cell | arc | slew | load | worst error |
|---|---|---|---|---|
| DLLx1 | CLK->Q | 31.1 | 16.3 | 0.31 % |
| AND2x2 | A->Y | 68.2 | 64.8 | 0.20 % |
| NOR2xp33 | B->Y | 172 | 0.695 | 0.95 % |
| DFFASRHQNx1 | SETN->QN when !CLK * D * !RESETN | 6.47 | 29.7 | 0.03 % |
| DHLx2 | D->Q | 34.4 | 50.4 | 0.10 % |
| OAI21xp5 | B->Y | 318 | 1.99 | 1.28 % |
| DFFASRHQNx1 | SETN->QN when !CLK * !D * RESETN | 5.73 | 11.1 | 0.42 % |
| BUFx2 | A->Y | 55.1 | 87.1 | 0.22 % |
| XOR2xp5 | B->Y when !A | 21 | 0.665 | 1.13 % |
| NOR2xp33 | B->Y | 11.2 | 6.47 | 0.10 % |
| OAI21xp5 | A2->Y | 98.2 | 8.31 | 0.93 % |
| DHLx2 | D->Q | 7.88 | 10 | 1.25 % |
| XOR2xp5 | B->Y when !A | 12.2 | 3.11 | 1.37 % |
| DFFASRHQNx1 | SETN->QN when CLK * RESETN | 7.63 | 22 | 0.23 % |
| DHLx2 | CLK->Q | 52.8 | 34.3 | 0.32 % |
| XOR2xp5 | B->Y when A | 10.2 | 10.9 | 0.08 % |
| DFFASRHQNx1 | SETN->QN when CLK * !RESETN | 8.91 | 0.773 | 2.40 % |
| DFFASRHQNx1 | CLK->QN | 9.29 | 4.29 | 0.92 % |
| DFFASRHQNx1 | RESETN->QN when !CLK * !D * SETN | 31.8 | 22.6 | 0.02 % |
| NOR2xp33 | A->Y | 32 | 3.31 | 0.83 % |

## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain |
| non_seq_setup_rising | DFFASRHQNx1 | extracted | 30.8 % (missed at R TT) | ≤ 25 % | kit_median.constraint |
| non_seq_hold_rising | DFFASRHQNx1 | extracted | 27.4 % (missed at R FF) | ≤ 25 % | kit_median.constraint |

A table kind whose median error misses the specification's bound (spec/bounds.toml, key beside it) at this flavour and corner is not written: a delay, transition or capacitance kind leaves out the cells that carry it, a constraint timing_type its arcs, an off-grid point beyond its bound its timing group. reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

Each cell's own median of its tables' median errors, beside the bound of its kind; where it is past that bound, the independent experiment of `igra verify` (its own deck, stimulus and measurement, ±δ at grid points for a constraint, direct runs for a delay) judges Igra's tables and the kit's tables of the same cell and kind at the same number of grid points.

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| AND2x2 | extracted | cell_fall | 2 | 7.8 % | ≤ 10 % |  |
| AND2x2 | extracted | cell_rise | 2 | 7.3 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_capacitance | 2 | 3.4 % | ≤ 10 % |  |
| AND2x2 | extracted | fall_transition | 2 | 7.0 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_capacitance | 2 | 3.5 % | ≤ 10 % |  |
| AND2x2 | extracted | rise_transition | 2 | 3.9 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_fall | 3 | 9.2 % | ≤ 10 % |  |
| AOI21xp5 | extracted | cell_rise | 3 | 4.6 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_capacitance | 3 | 1.6 % | ≤ 10 % |  |
| AOI21xp5 | extracted | fall_transition | 3 | 6.2 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_capacitance | 3 | 1.0 % | ≤ 10 % |  |
| AOI21xp5 | extracted | rise_transition | 3 | 3.6 % | ≤ 10 % |  |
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
| BUFx2 | extracted | cell_fall | 1 | 7.5 % | ≤ 10 % |  |
| BUFx2 | extracted | cell_rise | 1 | 6.5 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_capacitance | 1 | 3.5 % | ≤ 10 % |  |
| BUFx2 | extracted | fall_transition | 1 | 7.0 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_capacitance | 1 | 1.1 % | ≤ 10 % |  |
| BUFx2 | extracted | rise_transition | 1 | 3.7 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_fall | 8 | 7.1 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | cell_rise | 9 | 6.9 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_capacitance | 4 | 2.7 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | fall_transition | 8 | 6.9 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | hold_rising | 4 | 18.1 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | min_pulse_width | 8 | 1.7 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | non_seq_hold_rising | 6 | 21.0 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | non_seq_setup_rising | 6 | 21.3 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | recovery_rising | 4 | 12.1 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | removal_rising | 4 | 6.8 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | rise_capacitance | 4 | 2.6 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | rise_transition | 9 | 4.4 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | setup_rising | 4 | 13.6 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | cell_fall | 1 | 8.9 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | cell_rise | 1 | 6.8 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_capacitance | 2 | 3.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | fall_transition | 1 | 7.4 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | hold_rising | 2 | 17.2 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | min_pulse_width | 4 | 1.3 % | ≤ 25 % |  |
| DFFHQNx1 | extracted | rise_capacitance | 2 | 2.7 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | rise_transition | 1 | 4.3 % | ≤ 10 % |  |
| DFFHQNx1 | extracted | setup_rising | 2 | 11.0 % | ≤ 25 % |  |
| DFFLQx4 | extracted | cell_fall | 1 | 7.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | cell_rise | 1 | 7.3 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_capacitance | 2 | 4.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | fall_transition | 1 | 7.6 % | ≤ 10 % |  |
| DFFLQx4 | extracted | hold_falling | 2 | 7.5 % | ≤ 25 % |  |
| DFFLQx4 | extracted | min_pulse_width | 4 | 3.4 % | ≤ 25 % |  |
| DFFLQx4 | extracted | rise_capacitance | 2 | 3.4 % | ≤ 10 % |  |
| DFFLQx4 | extracted | rise_transition | 1 | 4.1 % | ≤ 10 % |  |
| DFFLQx4 | extracted | setup_falling | 2 | 9.6 % | ≤ 25 % |  |
| DHLx2 | extracted | cell_fall | 2 | 7.9 % | ≤ 10 % |  |
| DHLx2 | extracted | cell_rise | 2 | 6.7 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_capacitance | 2 | 4.7 % | ≤ 10 % |  |
| DHLx2 | extracted | fall_transition | 2 | 6.9 % | ≤ 10 % |  |
| DHLx2 | extracted | hold_falling | 2 | 14.5 % | ≤ 25 % |  |
| DHLx2 | extracted | min_pulse_width | 2 | 6.5 % | ≤ 25 % |  |
| DHLx2 | extracted | rise_capacitance | 2 | 4.1 % | ≤ 10 % |  |
| DHLx2 | extracted | rise_transition | 2 | 4.0 % | ≤ 10 % |  |
| DHLx2 | extracted | setup_falling | 2 | 9.6 % | ≤ 25 % |  |
| DLLx1 | extracted | cell_fall | 2 | 7.2 % | ≤ 10 % |  |
| DLLx1 | extracted | cell_rise | 2 | 6.0 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_capacitance | 2 | 4.2 % | ≤ 10 % |  |
| DLLx1 | extracted | fall_transition | 2 | 7.0 % | ≤ 10 % |  |
| DLLx1 | extracted | hold_rising | 2 | 16.1 % | ≤ 25 % |  |
| DLLx1 | extracted | min_pulse_width | 2 | 1.6 % | ≤ 25 % |  |
| DLLx1 | extracted | rise_capacitance | 2 | 3.3 % | ≤ 10 % |  |
| DLLx1 | extracted | rise_transition | 2 | 3.9 % | ≤ 10 % |  |
| DLLx1 | extracted | setup_rising | 2 | 11.2 % | ≤ 25 % |  |
| ICGx3 | extracted | cell_fall | 3 | 7.0 % | ≤ 10 % |  |
| ICGx3 | extracted | cell_rise | 1 | 7.0 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_capacitance | 3 | 3.8 % | ≤ 10 % |  |
| ICGx3 | extracted | fall_transition | 3 | 7.0 % | ≤ 10 % |  |
| ICGx3 | extracted | hold_rising | 8 | 42.5 % | ≤ 25 % | **past** Igra 3 of 3, kit 0 of 3 consistent |
| ICGx3 | extracted | min_pulse_width | 3 | 3.0 % | ≤ 25 % |  |
| ICGx3 | extracted | rise_capacitance | 3 | 1.4 % | ≤ 10 % |  |
| ICGx3 | extracted | rise_transition | 1 | 4.1 % | ≤ 10 % |  |
| ICGx3 | extracted | setup_rising | 8 | 2.7 % | ≤ 25 % |  |
| INVx1 | extracted | cell_fall | 1 | 8.7 % | ≤ 10 % |  |
| INVx1 | extracted | cell_rise | 1 | 4.5 % | ≤ 10 % |  |
| INVx1 | extracted | fall_capacitance | 1 | 0.9 % | ≤ 10 % |  |
| INVx1 | extracted | fall_transition | 1 | 6.6 % | ≤ 10 % |  |
| INVx1 | extracted | rise_capacitance | 1 | 1.0 % | ≤ 10 % |  |
| INVx1 | extracted | rise_transition | 1 | 3.6 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_fall | 2 | 9.3 % | ≤ 10 % |  |
| NAND2xp5 | extracted | cell_rise | 2 | 4.5 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_capacitance | 2 | 2.3 % | ≤ 10 % |  |
| NAND2xp5 | extracted | fall_transition | 2 | 6.6 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_capacitance | 2 | 2.8 % | ≤ 10 % |  |
| NAND2xp5 | extracted | rise_transition | 2 | 3.5 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_fall | 2 | 8.6 % | ≤ 10 % |  |
| NOR2xp33 | extracted | cell_rise | 2 | 4.8 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_capacitance | 2 | 4.7 % | ≤ 10 % |  |
| NOR2xp33 | extracted | fall_transition | 2 | 7.0 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_capacitance | 2 | 1.8 % | ≤ 10 % |  |
| NOR2xp33 | extracted | rise_transition | 2 | 3.8 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_fall | 3 | 9.3 % | ≤ 10 % |  |
| OAI21xp5 | extracted | cell_rise | 3 | 4.6 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_capacitance | 3 | 3.6 % | ≤ 10 % |  |
| OAI21xp5 | extracted | fall_transition | 3 | 6.4 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_capacitance | 3 | 2.4 % | ≤ 10 % |  |
| OAI21xp5 | extracted | rise_transition | 3 | 3.7 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_fall | 2 | 7.7 % | ≤ 10 % |  |
| OR2x2 | extracted | cell_rise | 2 | 6.7 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_capacitance | 2 | 7.8 % | ≤ 10 % |  |
| OR2x2 | extracted | fall_transition | 2 | 6.9 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_capacitance | 2 | 1.4 % | ≤ 10 % |  |
| OR2x2 | extracted | rise_transition | 2 | 3.7 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_fall | 1 | 9.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | cell_rise | 1 | 7.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_capacitance | 4 | 4.9 % | ≤ 10 % |  |
| SDFHx2 | extracted | fall_transition | 1 | 7.1 % | ≤ 10 % |  |
| SDFHx2 | extracted | hold_rising | 18 | 23.1 % | ≤ 25 % |  |
| SDFHx2 | extracted | min_pulse_width | 4 | 7.8 % | ≤ 25 % |  |
| SDFHx2 | extracted | rise_capacitance | 4 | 3.8 % | ≤ 10 % |  |
| SDFHx2 | extracted | rise_transition | 1 | 4.7 % | ≤ 10 % |  |
| SDFHx2 | extracted | setup_rising | 18 | 8.7 % | ≤ 25 % |  |
| XNOR2xp5 | extracted | cell_fall | 4 | 8.2 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | cell_rise | 4 | 5.8 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_capacitance | 2 | 8.7 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | fall_transition | 4 | 7.2 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_capacitance | 2 | 4.6 % | ≤ 10 % |  |
| XNOR2xp5 | extracted | rise_transition | 4 | 3.9 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_fall | 4 | 8.3 % | ≤ 10 % |  |
| XOR2xp5 | extracted | cell_rise | 4 | 5.5 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_capacitance | 2 | 5.6 % | ≤ 10 % |  |
| XOR2xp5 | extracted | fall_transition | 4 | 7.1 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_capacitance | 2 | 8.3 % | ≤ 10 % |  |
| XOR2xp5 | extracted | rise_transition | 4 | 3.7 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 6.8 % | 11.2 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.3 % | 6.0 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 8.9 % | 12.0 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.4 % | 8.7 % |
| DFFHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 181 | 10.9 % | 181.7 % |
| DFFHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 170 | 11.1 % | 54.0 % |
| DFFHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 170 | 24.1 % | 110.8 % |
| DFFHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 173 | 10.3 % | 25.8 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 69 | 1.1 % | 4.8 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 47 | 1.4 % | 3.9 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 64 | 4.4 % | 6.9 % |
| DFFHQNx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 55 | 0.7 % | 2.9 % |
| DFFHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| DFFHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 3.7 % | 3.7 % |
| DFFHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| DFFHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFLQx4 | CLK->Q falling_edge | cell_rise | 7×7 | 49 | 7.3 % | 8.3 % |
| DFFLQx4 | CLK->Q falling_edge | rise_transition | 7×7 | 49 | 4.1 % | 7.5 % |
| DFFLQx4 | CLK->Q falling_edge | cell_fall | 7×7 | 49 | 7.6 % | 8.1 % |
| DFFLQx4 | CLK->Q falling_edge | fall_transition | 7×7 | 49 | 7.6 % | 8.4 % |
| DFFLQx4 | CLK->D setup_falling | rise_constraint | 7×7 | 182 | 12.5 % | 78.5 % |
| DFFLQx4 | CLK->D setup_falling | fall_constraint | 7×7 | 200 | 6.6 % | 71.8 % |
| DFFLQx4 | CLK->D hold_falling | rise_constraint | 7×7 | 164 | 6.2 % | 144.4 % |
| DFFLQx4 | CLK->D hold_falling | fall_constraint | 7×7 | 201 | 8.9 % | 66.1 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 62 | 1.7 % | 8.1 % |
| DFFLQx4 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 45 | 3.7 % | 4.8 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 65 | 3.6 % | 11.2 % |
| DFFLQx4 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 49 | 3.1 % | 4.2 % |
| DFFLQx4 | pin CLK | rise_capacitance | 1 | 1 | 2.5 % | 2.5 % |
| DFFLQx4 | pin CLK | fall_capacitance | 1 | 1 | 5.6 % | 5.6 % |
| DFFLQx4 | pin D | rise_capacitance | 1 | 1 | 4.4 % | 4.4 % |
| DFFLQx4 | pin D | fall_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| DHLx2 | CLK->Q rising_edge | cell_rise | 7×7 | 49 | 7.2 % | 11.9 % |
| DHLx2 | CLK->Q rising_edge | rise_transition | 7×7 | 49 | 4.1 % | 5.6 % |
| DHLx2 | CLK->Q rising_edge | cell_fall | 7×7 | 49 | 9.0 % | 13.2 % |
| DHLx2 | CLK->Q rising_edge | fall_transition | 7×7 | 49 | 6.9 % | 8.0 % |
| DHLx2 | D->Q combinational | cell_rise | 7×7 | 49 | 6.3 % | 13.0 % |
| DHLx2 | D->Q combinational | rise_transition | 7×7 | 49 | 4.0 % | 6.0 % |
| DHLx2 | D->Q combinational | cell_fall | 7×7 | 49 | 6.7 % | 7.8 % |
| DHLx2 | D->Q combinational | fall_transition | 7×7 | 49 | 6.9 % | 7.9 % |
| DHLx2 | CLK->D setup_falling | rise_constraint | 7×7 | 319 | 14.0 % | 121.6 % |
| DHLx2 | CLK->D setup_falling | fall_constraint | 7×7 | 332 | 5.1 % | 10.7 % |
| DHLx2 | CLK->D hold_falling | rise_constraint | 7×7 | 160 | 15.3 % | 178.7 % |
| DHLx2 | CLK->D hold_falling | fall_constraint | 7×7 | 150 | 13.8 % | 44.8 % |
| DHLx2 | CLK->CLK min_pulse_width when D | rise_constraint | 7×1 | 61 | 4.1 % | 8.5 % |
| DHLx2 | CLK->CLK min_pulse_width when !D | rise_constraint | 7×1 | 67 | 8.9 % | 13.9 % |
| DHLx2 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DHLx2 | pin CLK | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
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
| DLLx1 | CLK->D setup_rising | rise_constraint | 7×7 | 260 | 7.7 % | 28.7 % |
| DLLx1 | CLK->D setup_rising | fall_constraint | 7×7 | 172 | 14.7 % | 227.5 % |
| DLLx1 | CLK->D hold_rising | rise_constraint | 7×7 | 144 | 20.4 % | 109.1 % |
| DLLx1 | CLK->D hold_rising | fall_constraint | 7×7 | 155 | 11.7 % | 71.1 % |
| DLLx1 | CLK->CLK min_pulse_width when D | fall_constraint | 7×1 | 56 | 0.7 % | 5.1 % |
| DLLx1 | CLK->CLK min_pulse_width when !D | fall_constraint | 7×1 | 53 | 2.5 % | 4.3 % |
| DLLx1 | pin CLK | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DLLx1 | pin CLK | fall_capacitance | 1 | 1 | 3.1 % | 3.1 % |
| DLLx1 | pin D | rise_capacitance | 1 | 1 | 5.1 % | 5.1 % |
| DLLx1 | pin D | fall_capacitance | 1 | 1 | 5.3 % | 5.3 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | cell_fall | 7×7 | 49 | 7.0 % | 8.2 % |
| ICGx3 | CLK->GCLK combinational_fall when !ENA * !SE | fall_transition | 7×7 | 49 | 7.1 % | 8.3 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | cell_fall | 7×7 | 147 | 7.0 % | 8.1 % |
| ICGx3 | CLK->GCLK combinational_fall when (ENA) + (SE) | fall_transition | 7×7 | 147 | 7.0 % | 8.8 % |
| ICGx3 | CLK->GCLK combinational | cell_rise | 7×7 | 147 | 7.0 % | 15.0 % |
| ICGx3 | CLK->GCLK combinational | rise_transition | 7×7 | 147 | 4.1 % | 6.9 % |
| ICGx3 | CLK->GCLK combinational | cell_fall | 7×7 | 196 | 7.5 % | 8.6 % |
| ICGx3 | CLK->GCLK combinational | fall_transition | 7×7 | 196 | 7.0 % | 9.6 % |
| ICGx3 | CLK->ENA setup_rising when !SE | rise_constraint | 7×7 | 152 | 2.7 % | 11.6 % |
| ICGx3 | CLK->ENA setup_rising when !SE | fall_constraint | 7×7 | 292 | 2.8 % | 19.8 % |
| ICGx3 | CLK->ENA setup_rising | rise_constraint | 7×7 | 152 | 2.7 % | 11.6 % |
| ICGx3 | CLK->ENA setup_rising | fall_constraint | 7×7 | 292 | 2.8 % | 19.8 % |
| ICGx3 | CLK->ENA hold_rising when !SE | rise_constraint | 7×7 | 304 | 72.6 % | 266.3 % |
| ICGx3 | CLK->ENA hold_rising when !SE | fall_constraint | 7×7 | 143 | 11.2 % | 36.9 % |
| ICGx3 | CLK->ENA hold_rising | rise_constraint | 7×7 | 304 | 72.6 % | 266.3 % |
| ICGx3 | CLK->ENA hold_rising | fall_constraint | 7×7 | 143 | 11.2 % | 36.9 % |
| ICGx3 | CLK->SE setup_rising when !ENA | rise_constraint | 7×7 | 157 | 4.2 % | 11.4 % |
| ICGx3 | CLK->SE setup_rising when !ENA | fall_constraint | 7×7 | 307 | 1.9 % | 18.9 % |
| ICGx3 | CLK->SE setup_rising | rise_constraint | 7×7 | 157 | 4.2 % | 11.4 % |
| ICGx3 | CLK->SE setup_rising | fall_constraint | 7×7 | 307 | 1.9 % | 18.9 % |
| ICGx3 | CLK->SE hold_rising when !ENA | rise_constraint | 7×7 | 295 | 72.7 % | 176.7 % |
| ICGx3 | CLK->SE hold_rising when !ENA | fall_constraint | 7×7 | 141 | 12.4 % | 29.8 % |
| ICGx3 | CLK->SE hold_rising | rise_constraint | 7×7 | 295 | 72.7 % | 176.7 % |
| ICGx3 | CLK->SE hold_rising | fall_constraint | 7×7 | 141 | 12.4 % | 29.8 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | rise_constraint | 7×1 | 207 | 4.1 % | 17.2 % |
| ICGx3 | CLK->CLK min_pulse_width when (ENA) + (SE) | fall_constraint | 7×1 | 131 | 3.0 % | 5.6 % |
| ICGx3 | CLK->CLK min_pulse_width when !ENA * !SE | fall_constraint | 7×1 | 50 | 0.7 % | 5.3 % |
| ICGx3 | pin ENA | rise_capacitance | 1 | 1 | 1.4 % | 1.4 % |
| ICGx3 | pin ENA | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| ICGx3 | pin SE | rise_capacitance | 1 | 1 | 2.8 % | 2.8 % |
| ICGx3 | pin SE | fall_capacitance | 1 | 1 | 4.1 % | 4.1 % |
| ICGx3 | pin CLK | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| ICGx3 | pin CLK | fall_capacitance | 1 | 1 | 3.8 % | 3.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 7.1 % | 10.9 % |
| SDFHx2 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.7 % | 6.8 % |
| SDFHx2 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 9.1 % | 11.8 % |
| SDFHx2 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.1 % | 7.8 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | rise_constraint | 7×7 | 189 | 9.7 % | 152.4 % |
| SDFHx2 | CLK->SE setup_rising when !D * SI | fall_constraint | 7×7 | 158 | 14.8 % | 68.3 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | rise_constraint | 7×7 | 156 | 10.6 % | 113.9 % |
| SDFHx2 | CLK->SE setup_rising when D * !SI | fall_constraint | 7×7 | 160 | 4.7 % | 15.7 % |
| SDFHx2 | CLK->SE setup_rising | rise_constraint | 7×7 | 345 | 10.7 % | 152.4 % |
| SDFHx2 | CLK->SE setup_rising | fall_constraint | 7×7 | 318 | 4.7 % | 15.7 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | rise_constraint | 7×7 | 179 | 21.8 % | 86.0 % |
| SDFHx2 | CLK->SE hold_rising when !D * SI | fall_constraint | 7×7 | 162 | 24.4 % | 115.5 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | rise_constraint | 7×7 | 151 | 18.4 % | 104.5 % |
| SDFHx2 | CLK->SE hold_rising when D * !SI | fall_constraint | 7×7 | 155 | 6.7 % | 14.4 % |
| SDFHx2 | CLK->SE hold_rising | rise_constraint | 7×7 | 330 | 25.8 % | 104.5 % |
| SDFHx2 | CLK->SE hold_rising | fall_constraint | 7×7 | 317 | 24.4 % | 115.5 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | rise_constraint | 7×7 | 195 | 6.9 % | 99.0 % |
| SDFHx2 | CLK->D setup_rising when !SE * !SI | fall_constraint | 7×7 | 162 | 8.1 % | 104.2 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | rise_constraint | 7×7 | 193 | 7.8 % | 97.9 % |
| SDFHx2 | CLK->D setup_rising when !SE * SI | fall_constraint | 7×7 | 149 | 10.1 % | 123.5 % |
| SDFHx2 | CLK->D setup_rising | rise_constraint | 7×7 | 388 | 7.6 % | 99.0 % |
| SDFHx2 | CLK->D setup_rising | fall_constraint | 7×7 | 311 | 10.1 % | 123.5 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | rise_constraint | 7×7 | 193 | 16.2 % | 89.0 % |
| SDFHx2 | CLK->D hold_rising when !SE * !SI | fall_constraint | 7×7 | 173 | 29.9 % | 139.3 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | rise_constraint | 7×7 | 194 | 16.4 % | 94.1 % |
| SDFHx2 | CLK->D hold_rising when !SE * SI | fall_constraint | 7×7 | 172 | 39.5 % | 124.3 % |
| SDFHx2 | CLK->D hold_rising | rise_constraint | 7×7 | 387 | 16.4 % | 94.1 % |
| SDFHx2 | CLK->D hold_rising | fall_constraint | 7×7 | 345 | 29.9 % | 127.9 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | rise_constraint | 7×7 | 185 | 9.3 % | 108.3 % |
| SDFHx2 | CLK->SI setup_rising when SE * !D | fall_constraint | 7×7 | 157 | 6.9 % | 63.2 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | rise_constraint | 7×7 | 183 | 7.1 % | 110.8 % |
| SDFHx2 | CLK->SI setup_rising when SE * D | fall_constraint | 7×7 | 147 | 15.4 % | 91.2 % |
| SDFHx2 | CLK->SI setup_rising | rise_constraint | 7×7 | 368 | 6.6 % | 110.8 % |
| SDFHx2 | CLK->SI setup_rising | fall_constraint | 7×7 | 304 | 15.4 % | 91.2 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | rise_constraint | 7×7 | 191 | 19.3 % | 98.6 % |
| SDFHx2 | CLK->SI hold_rising when SE * !D | fall_constraint | 7×7 | 166 | 29.7 % | 98.2 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | rise_constraint | 7×7 | 188 | 17.5 % | 88.6 % |
| SDFHx2 | CLK->SI hold_rising when SE * D | fall_constraint | 7×7 | 175 | 37.5 % | 145.8 % |
| SDFHx2 | CLK->SI hold_rising | rise_constraint | 7×7 | 379 | 19.8 % | 98.6 % |
| SDFHx2 | CLK->SI hold_rising | fall_constraint | 7×7 | 341 | 29.7 % | 98.2 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | rise_constraint | 7×1 | 248 | 5.9 % | 9.9 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * !SI) + (!SE * !D) | fall_constraint | 7×1 | 194 | 0.9 % | 6.4 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | rise_constraint | 7×1 | 256 | 14.0 % | 15.6 % |
| SDFHx2 | CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) | fall_constraint | 7×1 | 187 | 9.7 % | 13.2 % |
| SDFHx2 | pin CLK | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| SDFHx2 | pin CLK | fall_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| SDFHx2 | pin SE | rise_capacitance | 1 | 1 | 3.3 % | 3.3 % |
| SDFHx2 | pin SE | fall_capacitance | 1 | 1 | 5.6 % | 5.6 % |
| SDFHx2 | pin D | rise_capacitance | 1 | 1 | 4.5 % | 4.5 % |
| SDFHx2 | pin D | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| SDFHx2 | pin SI | rise_capacitance | 1 | 1 | 4.3 % | 4.3 % |
| SDFHx2 | pin SI | fall_capacitance | 1 | 1 | 5.8 % | 5.8 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 8.2 % | 12.0 % |
| DFFASRHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 4.5 % | 6.4 % |
| DFFASRHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 9.5 % | 11.9 % |
| DFFASRHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 7.6 % | 9.5 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | cell_rise | 7×7 | 49 | 5.8 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * !D * SETN | rise_transition | 7×7 | 49 | 3.9 % | 6.8 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | cell_rise | 7×7 | 49 | 5.8 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset when !CLK * D * SETN | rise_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | cell_rise | 7×7 | 98 | 6.5 % | 7.2 % |
| DFFASRHQNx1 | RESETN->QN preset when CLK * SETN | rise_transition | 7×7 | 98 | 4.6 % | 7.3 % |
| DFFASRHQNx1 | RESETN->QN preset | cell_rise | 7×7 | 196 | 6.5 % | 7.2 % |
| DFFASRHQNx1 | RESETN->QN preset | rise_transition | 7×7 | 196 | 4.6 % | 7.3 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | cell_rise | 7×7 | 49 | 6.9 % | 12.6 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * !D * !RESETN | rise_transition | 7×7 | 49 | 4.1 % | 7.4 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | cell_rise | 7×7 | 49 | 6.9 % | 12.5 % |
| DFFASRHQNx1 | SETN->QN preset when !CLK * D * !RESETN | rise_transition | 7×7 | 49 | 4.1 % | 6.9 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | cell_rise | 7×7 | 98 | 7.9 % | 12.3 % |
| DFFASRHQNx1 | SETN->QN preset when CLK * !RESETN | rise_transition | 7×7 | 98 | 4.4 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN preset | cell_rise | 7×7 | 196 | 7.9 % | 12.3 % |
| DFFASRHQNx1 | SETN->QN preset | rise_transition | 7×7 | 196 | 4.4 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | cell_fall | 7×7 | 49 | 6.2 % | 7.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * !RESETN | fall_transition | 7×7 | 49 | 6.9 % | 8.3 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | cell_fall | 7×7 | 49 | 6.5 % | 7.8 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * !D * RESETN | fall_transition | 7×7 | 49 | 6.9 % | 7.6 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | cell_fall | 7×7 | 49 | 6.2 % | 7.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * !RESETN | fall_transition | 7×7 | 49 | 6.9 % | 8.4 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | cell_fall | 7×7 | 49 | 6.0 % | 7.7 % |
| DFFASRHQNx1 | SETN->QN clear when !CLK * D * RESETN | fall_transition | 7×7 | 49 | 7.0 % | 8.0 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | cell_fall | 7×7 | 98 | 7.9 % | 8.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * !RESETN | fall_transition | 7×7 | 98 | 7.1 % | 8.7 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | cell_fall | 7×7 | 98 | 7.7 % | 8.5 % |
| DFFASRHQNx1 | SETN->QN clear when CLK * RESETN | fall_transition | 7×7 | 98 | 6.9 % | 7.7 % |
| DFFASRHQNx1 | SETN->QN clear | cell_fall | 7×7 | 392 | 7.7 % | 8.5 % |
| DFFASRHQNx1 | SETN->QN clear | fall_transition | 7×7 | 392 | 6.9 % | 7.7 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | rise_constraint | 7×7 | 183 | 7.9 % | 156.8 % |
| DFFASRHQNx1 | CLK->D setup_rising when RESETN * SETN | fall_constraint | 7×7 | 167 | 19.4 % | 81.3 % |
| DFFASRHQNx1 | CLK->D setup_rising | rise_constraint | 7×7 | 183 | 7.9 % | 156.8 % |
| DFFASRHQNx1 | CLK->D setup_rising | fall_constraint | 7×7 | 167 | 19.4 % | 81.3 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | rise_constraint | 7×7 | 178 | 24.9 % | 119.8 % |
| DFFASRHQNx1 | CLK->D hold_rising when RESETN * SETN | fall_constraint | 7×7 | 168 | 11.2 % | 75.3 % |
| DFFASRHQNx1 | CLK->D hold_rising | rise_constraint | 7×7 | 178 | 24.9 % | 119.8 % |
| DFFASRHQNx1 | CLK->D hold_rising | fall_constraint | 7×7 | 168 | 11.2 % | 75.3 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising when D * SETN | rise_constraint | 7×7 | 712 | 10.1 % | 42.1 % |
| DFFASRHQNx1 | CLK->RESETN recovery_rising | rise_constraint | 7×7 | 712 | 10.1 % | 42.1 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising when D * SETN | rise_constraint | 7×7 | 648 | 6.3 % | 13.9 % |
| DFFASRHQNx1 | CLK->RESETN removal_rising | rise_constraint | 7×7 | 648 | 6.3 % | 13.9 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 468 | 97.4 % | 183.6 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 559 | 22.5 % | 215.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_setup_rising | rise_constraint | 7×7 | 1027 | 22.5 % | 215.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 481 | 16.3 % | 33.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 452 | 63.4 % | 391.1 % |
| DFFASRHQNx1 | SETN->RESETN non_seq_hold_rising | rise_constraint | 7×7 | 933 | 16.3 % | 33.1 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising when !D * RESETN | rise_constraint | 7×7 | 452 | 14.0 % | 51.0 % |
| DFFASRHQNx1 | CLK->SETN recovery_rising | rise_constraint | 7×7 | 452 | 14.0 % | 51.0 % |
| DFFASRHQNx1 | CLK->SETN removal_rising when !D * RESETN | rise_constraint | 7×7 | 535 | 7.4 % | 54.1 % |
| DFFASRHQNx1 | CLK->SETN removal_rising | rise_constraint | 7×7 | 535 | 7.4 % | 54.1 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when !CLK | rise_constraint | 7×7 | 476 | 8.0 % | 17.9 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising when CLK | rise_constraint | 7×7 | 456 | 20.1 % | 96.7 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_setup_rising | rise_constraint | 7×7 | 932 | 8.0 % | 17.9 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when !CLK | rise_constraint | 7×7 | 461 | 28.9 % | 54.2 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising when CLK | rise_constraint | 7×7 | 545 | 21.0 % | 199.6 % |
| DFFASRHQNx1 | RESETN->SETN non_seq_hold_rising | rise_constraint | 7×7 | 1006 | 21.0 % | 199.6 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | rise_constraint | 7×1 | 63 | 1.7 % | 6.9 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when !D * RESETN * SETN | fall_constraint | 7×1 | 47 | 1.7 % | 2.6 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | rise_constraint | 7×1 | 62 | 7.5 % | 9.6 % |
| DFFASRHQNx1 | CLK->CLK min_pulse_width when D * RESETN * SETN | fall_constraint | 7×1 | 43 | 0.7 % | 5.4 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when !CLK * SETN | fall_constraint | 7×1 | 45 | 0.7 % | 3.8 % |
| DFFASRHQNx1 | RESETN->RESETN min_pulse_width when CLK * SETN | fall_constraint | 7×1 | 39 | 0.7 % | 4.5 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when !CLK * RESETN | fall_constraint | 7×1 | 46 | 2.4 % | 3.6 % |
| DFFASRHQNx1 | SETN->SETN min_pulse_width when CLK * RESETN | fall_constraint | 7×1 | 61 | 1.8 % | 4.5 % |
| DFFASRHQNx1 | pin CLK | rise_capacitance | 1 | 1 | 2.1 % | 2.1 % |
| DFFASRHQNx1 | pin CLK | fall_capacitance | 1 | 1 | 3.9 % | 3.9 % |
| DFFASRHQNx1 | pin D | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DFFASRHQNx1 | pin D | fall_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| DFFASRHQNx1 | pin RESETN | rise_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| DFFASRHQNx1 | pin RESETN | fall_capacitance | 1 | 1 | 0.4 % | 0.4 % |
| DFFASRHQNx1 | pin SETN | rise_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| DFFASRHQNx1 | pin SETN | fall_capacitance | 1 | 1 | 2.0 % | 2.0 % |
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
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | rise_constraint | 7×7 | 232 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising when !RESET * !SET | fall_constraint | 7×7 | 166 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising | rise_constraint | 7×7 | 232 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D setup_rising | fall_constraint | 7×7 | 166 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | rise_constraint | 7×7 | 199 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising when !RESET * !SET | fall_constraint | 7×7 | 190 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising | rise_constraint | 7×7 | 199 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->D hold_rising | fall_constraint | 7×7 | 190 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising when !D * !SET | fall_constraint | 7×7 | 465 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET recovery_rising | fall_constraint | 7×7 | 465 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET removal_rising when !D * !SET | fall_constraint | 7×7 | 487 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->RESET removal_rising | fall_constraint | 7×7 | 487 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 533 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 484 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_setup_falling | fall_constraint | 7×7 | 1017 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 428 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 479 | no shipped table |  |
| ASYNC_DFFHx1 | SET->RESET non_seq_hold_falling | fall_constraint | 7×7 | 907 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET recovery_rising when D * !RESET | fall_constraint | 7×7 | 728 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET recovery_rising | fall_constraint | 7×7 | 728 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET removal_rising when D * !RESET | fall_constraint | 7×7 | 758 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->SET removal_rising | fall_constraint | 7×7 | 758 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when !CLK | fall_constraint | 7×7 | 486 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling when CLK | fall_constraint | 7×7 | 510 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_setup_falling | fall_constraint | 7×7 | 996 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when !CLK | fall_constraint | 7×7 | 551 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling when CLK | fall_constraint | 7×7 | 553 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->SET non_seq_hold_falling | fall_constraint | 7×7 | 1104 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | rise_constraint | 7×1 | 58 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when !D * !RESET * !SET | fall_constraint | 7×1 | 36 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | rise_constraint | 7×1 | 63 | no shipped table |  |
| ASYNC_DFFHx1 | CLK->CLK min_pulse_width when D * !RESET * !SET | fall_constraint | 7×1 | 53 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when !CLK * !SET | rise_constraint | 7×1 | 60 | no shipped table |  |
| ASYNC_DFFHx1 | RESET->RESET min_pulse_width when CLK * !SET | rise_constraint | 7×1 | 60 | no shipped table |  |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when !CLK * !RESET | rise_constraint | 7×1 | 57 | no shipped table |  |
| ASYNC_DFFHx1 | SET->SET min_pulse_width when CLK * !RESET | rise_constraint | 7×1 | 68 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin CLK | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin D | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin RESET | fall_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | rise_capacitance | 1 | 1 | no shipped table |  |
| ASYNC_DFFHx1 | pin SET | fall_capacitance | 1 | 1 | no shipped table |  |
| INVx1 | A->Y combinational | cell_rise | 7×7 | 49 | 4.5 % | 5.6 % |
| INVx1 | A->Y combinational | rise_transition | 7×7 | 49 | 3.6 % | 5.8 % |
| INVx1 | A->Y combinational | cell_fall | 7×7 | 49 | 8.7 % | 19.7 % |
| INVx1 | A->Y combinational | fall_transition | 7×7 | 49 | 6.6 % | 8.9 % |
| INVx1 | pin A | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| INVx1 | pin A | fall_capacitance | 1 | 1 | 0.9 % | 0.9 % |
| BUFx2 | A->Y combinational | cell_rise | 7×7 | 49 | 6.5 % | 13.9 % |
| BUFx2 | A->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 5.4 % |
| BUFx2 | A->Y combinational | cell_fall | 7×7 | 49 | 7.5 % | 8.3 % |
| BUFx2 | A->Y combinational | fall_transition | 7×7 | 49 | 7.0 % | 8.5 % |
| BUFx2 | pin A | rise_capacitance | 1 | 1 | 1.1 % | 1.1 % |
| BUFx2 | pin A | fall_capacitance | 1 | 1 | 3.5 % | 3.5 % |
| NAND2xp5 | A->Y combinational | cell_rise | 7×7 | 49 | 4.4 % | 4.9 % |
| NAND2xp5 | A->Y combinational | rise_transition | 7×7 | 49 | 3.3 % | 4.0 % |
| NAND2xp5 | A->Y combinational | cell_fall | 7×7 | 49 | 9.1 % | 23.5 % |
| NAND2xp5 | A->Y combinational | fall_transition | 7×7 | 49 | 7.0 % | 8.1 % |
| NAND2xp5 | B->Y combinational | cell_rise | 7×7 | 49 | 4.5 % | 5.5 % |
| NAND2xp5 | B->Y combinational | rise_transition | 7×7 | 49 | 3.6 % | 5.8 % |
| NAND2xp5 | B->Y combinational | cell_fall | 7×7 | 49 | 9.4 % | 20.6 % |
| NAND2xp5 | B->Y combinational | fall_transition | 7×7 | 49 | 6.3 % | 8.1 % |
| NAND2xp5 | pin A | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| NAND2xp5 | pin A | fall_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| NAND2xp5 | pin B | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| NAND2xp5 | pin B | fall_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| NOR2xp33 | A->Y combinational | cell_rise | 7×7 | 49 | 4.6 % | 6.2 % |
| NOR2xp33 | A->Y combinational | rise_transition | 7×7 | 49 | 3.8 % | 5.5 % |
| NOR2xp33 | A->Y combinational | cell_fall | 7×7 | 49 | 8.4 % | 14.2 % |
| NOR2xp33 | A->Y combinational | fall_transition | 7×7 | 49 | 7.0 % | 8.8 % |
| NOR2xp33 | B->Y combinational | cell_rise | 7×7 | 49 | 5.0 % | 7.1 % |
| NOR2xp33 | B->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 5.6 % |
| NOR2xp33 | B->Y combinational | cell_fall | 7×7 | 49 | 8.7 % | 15.0 % |
| NOR2xp33 | B->Y combinational | fall_transition | 7×7 | 49 | 7.0 % | 9.5 % |
| NOR2xp33 | pin A | rise_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| NOR2xp33 | pin A | fall_capacitance | 1 | 1 | 5.0 % | 5.0 % |
| NOR2xp33 | pin B | rise_capacitance | 1 | 1 | 0.1 % | 0.1 % |
| NOR2xp33 | pin B | fall_capacitance | 1 | 1 | 4.4 % | 4.4 % |
| AND2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 7.2 % | 14.3 % |
| AND2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 3.9 % | 6.4 % |
| AND2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 7.7 % | 8.4 % |
| AND2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 7.0 % | 8.5 % |
| AND2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 7.4 % | 16.0 % |
| AND2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 3.9 % | 6.2 % |
| AND2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 7.9 % | 8.5 % |
| AND2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 6.9 % | 8.6 % |
| AND2x2 | pin B | rise_capacitance | 1 | 1 | 5.1 % | 5.1 % |
| AND2x2 | pin B | fall_capacitance | 1 | 1 | 5.1 % | 5.1 % |
| AND2x2 | pin A | rise_capacitance | 1 | 1 | 1.9 % | 1.9 % |
| AND2x2 | pin A | fall_capacitance | 1 | 1 | 1.8 % | 1.8 % |
| OR2x2 | B->Y combinational | cell_rise | 7×7 | 49 | 6.6 % | 13.3 % |
| OR2x2 | B->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 5.7 % |
| OR2x2 | B->Y combinational | cell_fall | 7×7 | 49 | 7.8 % | 8.1 % |
| OR2x2 | B->Y combinational | fall_transition | 7×7 | 49 | 6.9 % | 8.4 % |
| OR2x2 | A->Y combinational | cell_rise | 7×7 | 49 | 6.9 % | 12.8 % |
| OR2x2 | A->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 6.0 % |
| OR2x2 | A->Y combinational | cell_fall | 7×7 | 49 | 7.6 % | 8.1 % |
| OR2x2 | A->Y combinational | fall_transition | 7×7 | 49 | 6.9 % | 8.3 % |
| OR2x2 | pin B | rise_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| OR2x2 | pin B | fall_capacitance | 1 | 1 | 10.9 % | 10.9 % |
| OR2x2 | pin A | rise_capacitance | 1 | 1 | 0.3 % | 0.3 % |
| OR2x2 | pin A | fall_capacitance | 1 | 1 | 4.6 % | 4.6 % |
| XOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 6.4 % | 13.2 % |
| XOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 3.8 % | 5.0 % |
| XOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 7.1 % | 8.0 % |
| XOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 7.2 % | 8.5 % |
| XOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 4.5 % | 5.1 % |
| XOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 3.6 % | 3.9 % |
| XOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 9.2 % | 18.9 % |
| XOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 7.1 % | 7.9 % |
| XOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 6.5 % | 13.9 % |
| XOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 3.7 % | 5.0 % |
| XOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 7.3 % | 8.1 % |
| XOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 7.2 % | 8.5 % |
| XOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 4.6 % | 5.3 % |
| XOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 3.7 % | 4.9 % |
| XOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 9.3 % | 16.3 % |
| XOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 6.5 % | 7.9 % |
| XOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.2 % | 2.2 % |
| XOR2xp5 | pin A | fall_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| XOR2xp5 | pin B | rise_capacitance | 1 | 1 | 14.3 % | 14.3 % |
| XOR2xp5 | pin B | fall_capacitance | 1 | 1 | 8.3 % | 8.3 % |
| XNOR2xp5 | A->Y combinational when !B | cell_rise | 7×7 | 49 | 4.5 % | 5.0 % |
| XNOR2xp5 | A->Y combinational when !B | rise_transition | 7×7 | 49 | 3.6 % | 3.9 % |
| XNOR2xp5 | A->Y combinational when !B | cell_fall | 7×7 | 49 | 9.1 % | 19.0 % |
| XNOR2xp5 | A->Y combinational when !B | fall_transition | 7×7 | 49 | 7.1 % | 7.9 % |
| XNOR2xp5 | A->Y combinational when B | cell_rise | 7×7 | 49 | 7.0 % | 17.2 % |
| XNOR2xp5 | A->Y combinational when B | rise_transition | 7×7 | 49 | 4.1 % | 6.1 % |
| XNOR2xp5 | A->Y combinational when B | cell_fall | 7×7 | 49 | 7.4 % | 8.9 % |
| XNOR2xp5 | A->Y combinational when B | fall_transition | 7×7 | 49 | 7.3 % | 8.2 % |
| XNOR2xp5 | B->Y combinational when !A | cell_rise | 7×7 | 49 | 4.5 % | 5.0 % |
| XNOR2xp5 | B->Y combinational when !A | rise_transition | 7×7 | 49 | 3.6 % | 4.0 % |
| XNOR2xp5 | B->Y combinational when !A | cell_fall | 7×7 | 49 | 9.0 % | 21.1 % |
| XNOR2xp5 | B->Y combinational when !A | fall_transition | 7×7 | 49 | 6.9 % | 7.9 % |
| XNOR2xp5 | B->Y combinational when A | cell_rise | 7×7 | 49 | 7.5 % | 15.3 % |
| XNOR2xp5 | B->Y combinational when A | rise_transition | 7×7 | 49 | 4.1 % | 6.0 % |
| XNOR2xp5 | B->Y combinational when A | cell_fall | 7×7 | 49 | 7.4 % | 8.8 % |
| XNOR2xp5 | B->Y combinational when A | fall_transition | 7×7 | 49 | 7.3 % | 7.7 % |
| XNOR2xp5 | pin A | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| XNOR2xp5 | pin A | fall_capacitance | 1 | 1 | 2.6 % | 2.6 % |
| XNOR2xp5 | pin B | rise_capacitance | 1 | 1 | 6.6 % | 6.6 % |
| XNOR2xp5 | pin B | fall_capacitance | 1 | 1 | 14.7 % | 14.7 % |
| AOI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 4.5 % | 5.1 % |
| AOI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 3.6 % | 4.1 % |
| AOI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 9.2 % | 19.8 % |
| AOI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 7.1 % | 7.8 % |
| AOI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 4.7 % | 5.2 % |
| AOI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 5.1 % |
| AOI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 9.3 % | 16.6 % |
| AOI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 6.2 % | 7.9 % |
| AOI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 4.6 % | 5.2 % |
| AOI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 3.4 % | 4.3 % |
| AOI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 8.3 % | 15.9 % |
| AOI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 5.2 % | 7.3 % |
| AOI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 3.0 % | 3.0 % |
| AOI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 3.4 % | 3.4 % |
| AOI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 0.1 % | 0.1 % |
| AOI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 0.8 % | 0.8 % |
| AOI21xp5 | pin B | rise_capacitance | 1 | 1 | 1.0 % | 1.0 % |
| AOI21xp5 | pin B | fall_capacitance | 1 | 1 | 1.6 % | 1.6 % |
| OAI21xp5 | A1->Y combinational | cell_rise | 7×7 | 49 | 4.6 % | 5.1 % |
| OAI21xp5 | A1->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 4.9 % |
| OAI21xp5 | A1->Y combinational | cell_fall | 7×7 | 49 | 9.3 % | 16.1 % |
| OAI21xp5 | A1->Y combinational | fall_transition | 7×7 | 49 | 6.2 % | 7.7 % |
| OAI21xp5 | A2->Y combinational | cell_rise | 7×7 | 49 | 4.6 % | 5.6 % |
| OAI21xp5 | A2->Y combinational | rise_transition | 7×7 | 49 | 3.7 % | 5.0 % |
| OAI21xp5 | A2->Y combinational | cell_fall | 7×7 | 49 | 9.3 % | 18.6 % |
| OAI21xp5 | A2->Y combinational | fall_transition | 7×7 | 49 | 6.4 % | 8.1 % |
| OAI21xp5 | B->Y combinational | cell_rise | 7×7 | 147 | 4.8 % | 9.0 % |
| OAI21xp5 | B->Y combinational | rise_transition | 7×7 | 147 | 3.1 % | 4.1 % |
| OAI21xp5 | B->Y combinational | cell_fall | 7×7 | 147 | 9.2 % | 19.2 % |
| OAI21xp5 | B->Y combinational | fall_transition | 7×7 | 147 | 7.0 % | 7.8 % |
| OAI21xp5 | pin A1 | rise_capacitance | 1 | 1 | 2.7 % | 2.7 % |
| OAI21xp5 | pin A1 | fall_capacitance | 1 | 1 | 3.6 % | 3.6 % |
| OAI21xp5 | pin A2 | rise_capacitance | 1 | 1 | 2.4 % | 2.4 % |
| OAI21xp5 | pin A2 | fall_capacitance | 1 | 1 | 4.7 % | 4.7 % |
| OAI21xp5 | pin B | rise_capacitance | 1 | 1 | 0.6 % | 0.6 % |
| OAI21xp5 | pin B | fall_capacitance | 1 | 1 | 2.3 % | 2.3 % |
