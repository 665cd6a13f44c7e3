# Independent verification of Igra's libraries (`igra verify`)

Made by `igra verify samples/asap7_R_TT/igra_asap7_R_TT.lib samples/asap7_R_FF/igra_asap7_R_FF.lib samples/asap7_R_SS/igra_asap7_R_SS.lib --points 3 --jobs 6 --report reports/verification.md`. Each entry is checked by an experiment of its own (igra/verify/independent.py: its own deck, stimulus planned on the library's own description of the cell, its own measurements), sharing with the characteriser only the netlist reader and ngspice. Delays and transitions: direct runs off the grid against OpenSTA, within 5 % of the worst condition the group covers; capacitances within 10 % over every input assignment and stored value; constraints and pulse widths at grid points: value + δ passes under every condition (and every history before the release of an asynchronous pin), value − δ fails under one, δ = max(2 ps, 5 %); a pulse must reach within 10 % of its rail at the pin. Distance: |library − independent| (the independent threshold by bisection, to 2δ/32). Rows marked "(worst of the conditional groups)" count tables, each compared at every grid point with the largest of its conditional siblings (no simulation).

## R_TT (igra_asap7_R_TT.lib): 187 of 187 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.66 % |
| clear cell_fall (worst of the conditional groups) | 3 | 3 | 0.00 % |
| clear fall_transition | 3 | 3 | 1.45 % |
| clear fall_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| combinational cell_fall | 3 | 3 | 1.63 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 0.98 % |
| combinational fall_transition | 3 | 3 | 1.01 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.51 % |
| combinational_fall cell_fall | 3 | 3 | 0.68 % |
| combinational_fall fall_transition | 3 | 3 | 1.55 % |
| fall_capacitance | 3 | 3 | 1.25 % |
| fall_capacitance_range high | 3 | 3 | 1.25 % |
| fall_capacitance_range low | 3 | 3 | 0.94 % |
| falling_edge cell_fall | 3 | 3 | 0.83 % |
| falling_edge cell_rise | 3 | 3 | 0.34 % |
| falling_edge fall_transition | 3 | 3 | 0.19 % |
| falling_edge rise_transition | 3 | 3 | 1.21 % |
| hold_falling fall_constraint | 3 | 3 | 0.62 ps |
| hold_falling rise_constraint | 3 | 3 | 1.00 ps |
| hold_rising fall_constraint | 3 | 3 | 0.12 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.22 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 0.12 ps |
| min_pulse_width rise_constraint | 3 | 3 | 0.12 ps |
| non_seq_hold_falling fall_constraint | 3 | 3 | 0.00 ps |
| non_seq_hold_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_hold_rising rise_constraint | 3 | 3 | 0.12 ps |
| non_seq_hold_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_falling fall_constraint | 3 | 3 | 0.38 ps |
| non_seq_setup_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_rising rise_constraint | 3 | 3 | 0.50 ps |
| non_seq_setup_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| preset cell_rise | 3 | 3 | 0.13 % |
| preset cell_rise (worst of the conditional groups) | 3 | 3 | 0.00 % |
| preset rise_transition | 3 | 3 | 0.83 % |
| preset rise_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| recovery_rising fall_constraint | 3 | 3 | 0.12 ps |
| recovery_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| recovery_rising rise_constraint | 3 | 3 | 0.25 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising fall_constraint | 3 | 3 | 0.00 ps |
| removal_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.00 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 1.08 % |
| rise_capacitance_range high | 3 | 3 | 1.08 % |
| rise_capacitance_range low | 3 | 3 | 2.39 % |
| rising_edge cell_fall | 3 | 3 | 0.77 % |
| rising_edge cell_rise | 3 | 3 | 0.81 % |
| rising_edge fall_transition | 3 | 3 | 1.20 % |
| rising_edge rise_transition | 3 | 3 | 0.52 % |
| setup_falling fall_constraint | 3 | 3 | 1.83 ps |
| setup_falling rise_constraint | 3 | 3 | 1.75 ps |
| setup_rising fall_constraint | 3 | 3 | 0.25 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.15 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |

## R_FF (igra_asap7_R_FF.lib): 187 of 187 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.76 % |
| clear cell_fall (worst of the conditional groups) | 3 | 3 | 0.00 % |
| clear fall_transition | 3 | 3 | 1.27 % |
| clear fall_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| combinational cell_fall | 3 | 3 | 2.07 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 1.16 % |
| combinational fall_transition | 3 | 3 | 0.63 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.54 % |
| combinational_fall cell_fall | 3 | 3 | 0.68 % |
| combinational_fall fall_transition | 3 | 3 | 1.25 % |
| fall_capacitance | 3 | 3 | 0.60 % |
| fall_capacitance_range high | 3 | 3 | 0.60 % |
| fall_capacitance_range low | 3 | 3 | 0.37 % |
| falling_edge cell_fall | 3 | 3 | 0.78 % |
| falling_edge cell_rise | 3 | 3 | 0.65 % |
| falling_edge fall_transition | 3 | 3 | 0.34 % |
| falling_edge rise_transition | 3 | 3 | 0.62 % |
| hold_falling fall_constraint | 3 | 3 | 0.25 ps |
| hold_falling rise_constraint | 3 | 3 | 0.88 ps |
| hold_rising fall_constraint | 3 | 3 | 0.13 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.15 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 0.12 ps |
| min_pulse_width rise_constraint | 3 | 3 | 1.01 ps |
| non_seq_hold_falling fall_constraint | 3 | 3 | 0.00 ps |
| non_seq_hold_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_hold_rising rise_constraint | 3 | 3 | 0.12 ps |
| non_seq_hold_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_falling fall_constraint | 3 | 3 | 0.38 ps |
| non_seq_setup_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_rising rise_constraint | 3 | 3 | 0.38 ps |
| non_seq_setup_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| preset cell_rise | 3 | 3 | 0.07 % |
| preset cell_rise (worst of the conditional groups) | 3 | 3 | 0.00 % |
| preset rise_transition | 3 | 3 | 1.12 % |
| preset rise_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| recovery_rising fall_constraint | 3 | 3 | 0.00 ps |
| recovery_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| recovery_rising rise_constraint | 3 | 3 | 0.15 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising fall_constraint | 3 | 3 | 0.00 ps |
| removal_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.00 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 0.62 % |
| rise_capacitance_range high | 3 | 3 | 0.62 % |
| rise_capacitance_range low | 3 | 3 | 2.21 % |
| rising_edge cell_fall | 3 | 3 | 0.84 % |
| rising_edge cell_rise | 3 | 3 | 0.88 % |
| rising_edge fall_transition | 3 | 3 | 1.04 % |
| rising_edge rise_transition | 3 | 3 | 0.68 % |
| setup_falling fall_constraint | 3 | 3 | 1.25 ps |
| setup_falling rise_constraint | 3 | 3 | 1.38 ps |
| setup_rising fall_constraint | 3 | 3 | 0.12 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.12 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |

## R_SS (igra_asap7_R_SS.lib): 187 of 187 consistent

| entry | points | consistent | worst distance |
|---|---|---|---|
| capacitance read by OpenSTA | 3 | 3 | 0.00 % |
| clear cell_fall | 3 | 3 | 0.67 % |
| clear cell_fall (worst of the conditional groups) | 3 | 3 | 0.00 % |
| clear fall_transition | 3 | 3 | 2.29 % |
| clear fall_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| combinational cell_fall | 3 | 3 | 1.28 % |
| combinational cell_fall (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational cell_rise | 3 | 3 | 0.80 % |
| combinational fall_transition | 3 | 3 | 1.21 % |
| combinational fall_transition (worst of the conditional groups) | 1 | 1 | 0.00 % |
| combinational rise_transition | 3 | 3 | 1.39 % |
| combinational_fall cell_fall | 3 | 3 | 0.59 % |
| combinational_fall fall_transition | 3 | 3 | 1.88 % |
| fall_capacitance | 3 | 3 | 5.14 % |
| fall_capacitance_range high | 3 | 3 | 5.14 % |
| fall_capacitance_range low | 3 | 3 | 5.06 % |
| falling_edge cell_fall | 3 | 3 | 0.82 % |
| falling_edge cell_rise | 3 | 3 | 0.06 % |
| falling_edge fall_transition | 3 | 3 | 0.63 % |
| falling_edge rise_transition | 3 | 3 | 1.20 % |
| hold_falling fall_constraint | 3 | 3 | 1.00 ps |
| hold_falling rise_constraint | 3 | 3 | 1.28 ps |
| hold_rising fall_constraint | 3 | 3 | 0.32 ps |
| hold_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| hold_rising rise_constraint | 3 | 3 | 0.14 ps |
| hold_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| min_pulse_width fall_constraint | 3 | 3 | 0.17 ps |
| min_pulse_width rise_constraint | 3 | 3 | 1.01 ps |
| non_seq_hold_falling fall_constraint | 3 | 3 | 0.12 ps |
| non_seq_hold_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_hold_rising rise_constraint | 3 | 3 | 0.25 ps |
| non_seq_hold_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_falling fall_constraint | 3 | 3 | 0.63 ps |
| non_seq_setup_falling fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| non_seq_setup_rising rise_constraint | 3 | 3 | 0.88 ps |
| non_seq_setup_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| preset cell_rise | 3 | 3 | 0.14 % |
| preset cell_rise (worst of the conditional groups) | 3 | 3 | 0.00 % |
| preset rise_transition | 3 | 3 | 0.77 % |
| preset rise_transition (worst of the conditional groups) | 3 | 3 | 0.00 % |
| recovery_rising fall_constraint | 3 | 3 | 0.00 ps |
| recovery_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| recovery_rising rise_constraint | 3 | 3 | 0.50 ps |
| recovery_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising fall_constraint | 3 | 3 | 0.12 ps |
| removal_rising fall_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| removal_rising rise_constraint | 3 | 3 | 0.15 ps |
| removal_rising rise_constraint (worst of the conditional groups) | 2 | 2 | 0.00 ps |
| rise_capacitance | 3 | 3 | 2.48 % |
| rise_capacitance_range high | 3 | 3 | 2.48 % |
| rise_capacitance_range low | 3 | 3 | 2.42 % |
| rising_edge cell_fall | 3 | 3 | 0.58 % |
| rising_edge cell_rise | 3 | 3 | 0.67 % |
| rising_edge fall_transition | 3 | 3 | 0.88 % |
| rising_edge rise_transition | 3 | 3 | 0.52 % |
| setup_falling fall_constraint | 3 | 3 | 2.67 ps |
| setup_falling rise_constraint | 3 | 3 | 1.38 ps |
| setup_rising fall_constraint | 3 | 3 | 0.88 ps |
| setup_rising fall_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
| setup_rising rise_constraint | 3 | 3 | 0.46 ps |
| setup_rising rise_constraint (worst of the conditional groups) | 7 | 7 | 0.00 ps |
