# Independent verification of Igra's libraries (`igra verify`)

Made by `igra verify samples/asap7_R_TT/igra_asap7_R_TT.lib samples/asap7_R_FF/igra_asap7_R_FF.lib samples/asap7_R_SS/igra_asap7_R_SS.lib --points 3 --jobs 3 --report reports/verification.md`. Each entry is checked by an experiment of its own (igra/verify/independent/: its own deck, stimulus planned on the library's own description of the cell, its own measurements), sharing with the characteriser only the netlist reader, the kit and the engine (ngspice, the pool). Delays and transitions: direct runs off the grid against OpenSTA, within 5 % of the worst condition the group covers; capacitances within 10 % over every input assignment and stored value; constraints and pulse widths at grid points: value + δ passes under every condition (and every history before the release of an asynchronous pin), value − δ fails under one, δ = max(2 ps, 5 %); a pulse must reach within 10 % of its rail at the pin. Distance: |library − independent| (the independent threshold by bisection, to 2δ/32). Rows marked "(worst of the conditional groups)" count tables, each compared at every grid point with the largest of its conditional siblings (no simulation; where their grids differ, at the points they share, their number said; sharing none, the table is inconsistent).

## R_TT (igra_asap7_R_TT.lib): 146 of 147 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.48 % |
| clear cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| clear fall_transition | 3 | 3 | 2.35 % |
| clear fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_fall | 3 | 3 | 1.63 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 0.98 % |
| combinational fall_transition | 3 | 3 | 1.01 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.51 % |
| combinational_fall cell_fall | 3 | 3 | 0.68 % |
| combinational_fall fall_transition | 3 | 3 | 1.55 % |
| fall_capacitance | 3 | 3 | 1.31 % |
| fall_capacitance_range high | 3 | 3 | 1.31 % |
| fall_capacitance_range low | 3 | 3 | 0.94 % |
| falling_edge cell_fall | 3 | 3 | 0.83 % |
| falling_edge cell_rise | 3 | 3 | 0.34 % |
| falling_edge fall_transition | 3 | 3 | 0.19 % |
| falling_edge rise_transition | 3 | 3 | 1.21 % |
| hold_falling fall_constraint | 3 | 3 | 0.62 ps |
| hold_falling rise_constraint | 3 | 3 | 1.00 ps |
| hold_rising fall_constraint | 3 | 3 | 0.75 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.25 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 1.79 ps |
| min_pulse_width rise_constraint | 3 | 2 | 3.16 ps |
| preset cell_rise | 3 | 3 | 0.56 % |
| preset cell_rise (worst of the conditional groups) | 2 | 2 | 0.00 % |
| preset rise_transition | 3 | 3 | 2.01 % |
| preset rise_transition (worst of the conditional groups) | 2 | 2 | 0.00 % |
| recovery_rising rise_constraint | 3 | 3 | 0.25 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.00 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 0.85 % |
| rise_capacitance_range high | 3 | 3 | 0.85 % |
| rise_capacitance_range low | 3 | 3 | 3.59 % |
| rising_edge cell_fall | 3 | 3 | 0.72 % |
| rising_edge cell_rise | 3 | 3 | 0.15 % |
| rising_edge fall_transition | 3 | 3 | 1.07 % |
| rising_edge rise_transition | 3 | 3 | 0.28 % |
| setup_falling fall_constraint | 3 | 3 | 1.83 ps |
| setup_falling rise_constraint | 3 | 3 | 1.75 ps |
| setup_rising fall_constraint | 3 | 3 | 0.25 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.16 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |

Inconsistent:

- SDFHx2_ASAP7_75t_R CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) rise_constraint at (40): library 56.25, independent 53.09: passes at −δ under every condition (pessimistic)

## R_FF (igra_asap7_R_FF.lib): 147 of 147 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.71 % |
| clear cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| clear fall_transition | 3 | 3 | 1.38 % |
| clear fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_fall | 3 | 3 | 2.07 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 1.16 % |
| combinational fall_transition | 3 | 3 | 0.63 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.54 % |
| combinational_fall cell_fall | 3 | 3 | 0.68 % |
| combinational_fall fall_transition | 3 | 3 | 1.25 % |
| fall_capacitance | 3 | 3 | 0.95 % |
| fall_capacitance_range high | 3 | 3 | 0.95 % |
| fall_capacitance_range low | 3 | 3 | 0.37 % |
| falling_edge cell_fall | 3 | 3 | 0.78 % |
| falling_edge cell_rise | 3 | 3 | 0.65 % |
| falling_edge fall_transition | 3 | 3 | 0.34 % |
| falling_edge rise_transition | 3 | 3 | 0.62 % |
| hold_falling fall_constraint | 3 | 3 | 0.25 ps |
| hold_falling rise_constraint | 3 | 3 | 0.88 ps |
| hold_rising fall_constraint | 3 | 3 | 0.50 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.25 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 0.00 ps |
| min_pulse_width rise_constraint | 3 | 3 | 1.83 ps |
| preset cell_rise | 3 | 3 | 0.49 % |
| preset cell_rise (worst of the conditional groups) | 2 | 2 | 0.00 % |
| preset rise_transition | 3 | 3 | 1.58 % |
| preset rise_transition (worst of the conditional groups) | 2 | 2 | 0.00 % |
| recovery_rising rise_constraint | 3 | 3 | 0.15 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.00 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 0.54 % |
| rise_capacitance_range high | 3 | 3 | 0.54 % |
| rise_capacitance_range low | 3 | 3 | 2.32 % |
| rising_edge cell_fall | 3 | 3 | 0.84 % |
| rising_edge cell_rise | 3 | 3 | 0.18 % |
| rising_edge fall_transition | 3 | 3 | 1.17 % |
| rising_edge rise_transition | 3 | 3 | 0.40 % |
| setup_falling fall_constraint | 3 | 3 | 1.25 ps |
| setup_falling rise_constraint | 3 | 3 | 1.38 ps |
| setup_rising fall_constraint | 3 | 3 | 0.13 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.12 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |

## R_SS (igra_asap7_R_SS.lib): 146 of 147 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.31 % |
| clear cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| clear fall_transition | 3 | 3 | 2.13 % |
| clear fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_fall | 3 | 3 | 1.28 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 0.80 % |
| combinational fall_transition | 3 | 3 | 1.21 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.39 % |
| combinational_fall cell_fall | 3 | 3 | 0.59 % |
| combinational_fall fall_transition | 3 | 3 | 1.88 % |
| fall_capacitance | 3 | 3 | 3.90 % |
| fall_capacitance_range high | 3 | 3 | 3.90 % |
| fall_capacitance_range low | 3 | 3 | 5.06 % |
| falling_edge cell_fall | 3 | 3 | 0.82 % |
| falling_edge cell_rise | 3 | 3 | 0.06 % |
| falling_edge fall_transition | 3 | 3 | 0.63 % |
| falling_edge rise_transition | 3 | 3 | 1.20 % |
| hold_falling fall_constraint | 3 | 3 | 1.00 ps |
| hold_falling rise_constraint | 3 | 3 | 1.28 ps |
| hold_rising fall_constraint | 3 | 3 | 1.75 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.45 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 0.00 ps |
| min_pulse_width rise_constraint | 3 | 2 | 5.38 ps |
| preset cell_rise | 3 | 3 | 0.45 % |
| preset cell_rise (worst of the conditional groups) | 2 | 2 | 0.00 % |
| preset rise_transition | 3 | 3 | 2.67 % |
| preset rise_transition (worst of the conditional groups) | 2 | 2 | 0.00 % |
| recovery_rising rise_constraint | 3 | 3 | 0.50 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.15 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 2.18 % |
| rise_capacitance_range high | 3 | 3 | 2.18 % |
| rise_capacitance_range low | 3 | 3 | 3.65 % |
| rising_edge cell_fall | 3 | 3 | 0.52 % |
| rising_edge cell_rise | 3 | 3 | 0.12 % |
| rising_edge fall_transition | 3 | 3 | 0.78 % |
| rising_edge rise_transition | 3 | 3 | 0.61 % |
| setup_falling fall_constraint | 3 | 3 | 2.67 ps |
| setup_falling rise_constraint | 3 | 3 | 1.38 ps |
| setup_rising fall_constraint | 3 | 3 | 0.88 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.46 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 6 | 6 | 0.00 ps |

Inconsistent:

- SDFHx2_ASAP7_75t_R CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) rise_constraint at (40): library 86.12, independent 80.74: passes at −δ under every condition (pessimistic)
