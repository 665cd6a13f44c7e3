# Corners and flavours

Written by `igra corners` from the libraries in `samples/asap7_R_TT`, `samples/asap7_R_FF`, `samples/asap7_R_SS`, `work/corners/asap7_L_TT`, `work/corners/asap7_L_FF`, `work/corners/asap7_L_SS`, `work/corners/asap7_SL_TT`, `work/corners/asap7_SL_FF`, `work/corners/asap7_SL_SS`.

Error against the kit's shipped library of the same flavour and corner, extracted netlists: per table kind (delays) and timing_type (constraints, relative to max(|shipped|, 5 ps)) the median of the tables' median errors; – where the run has no such table.

| flavour | corner | cell_rise | cell_fall | rise_transition | fall_transition | hold_falling | hold_rising | min_pulse_width | non_seq_hold_falling | non_seq_hold_rising | non_seq_setup_falling | non_seq_setup_rising | recovery_rising | removal_rising | setup_falling | setup_rising |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R | TT | 4.6 % | 5.6 % | 2.6 % | 4.2 % | 14.1 % | 22.2 % | 1.7 % | – | 23.3 % | – | – | 10.6 % | 6.7 % | 14.0 % | 9.0 % |
| R | FF | 3.5 % | 4.2 % | 1.6 % | 2.5 % | 20.2 % | 18.6 % | 0.7 % | – | 27.4 % | – | 34.4 % | 14.4 % | 6.3 % | 13.6 % | 9.9 % |
| R | SS | 6.4 % | 7.8 % | 3.9 % | 7.0 % | 11.3 % | 21.1 % | 2.4 % | – | 21.0 % | – | 21.3 % | 12.1 % | 6.8 % | 9.6 % | 7.8 % |
| L | TT | 4.4 % | 4.1 % | 2.0 % | 3.0 % | – | – | – | – | – | – | – | – | – | – | – |
| L | FF | 3.4 % | 2.8 % | 1.1 % | 1.7 % | – | – | – | – | – | – | – | – | – | – | – |
| L | SS | 5.9 % | 6.0 % | 3.2 % | 5.1 % | – | – | – | – | – | – | – | – | – | – | – |
| SL | TT | 3.6 % | 3.2 % | 1.3 % | 2.2 % | – | – | – | – | – | – | – | – | – | – | – |
| SL | FF | 2.7 % | 2.1 % | 0.8 % | 1.3 % | – | – | – | – | – | – | – | – | – | – | – |
| SL | SS | 5.1 % | 5.0 % | 2.3 % | 3.8 % | – | – | – | – | – | – | – | – | – | – | – |

Each run against its reference (a corner against TT of its flavour, a flavour against R at its corner): per table the median ratio over its grid, then the median over the tables of a kind (delay = cell_rise and cell_fall; constraints per timing_type, at grid points where the reference is at least 5 ps in size and of the same sign). The kit's ratio is the same figure on its shipped tables of the same arcs; sky130's (Characterization and corners, "The Same Cell at Three Corners", and2_0) for information.

| flavour | corner | against | kind | tables | Igra | range | kit | sky130 |
|---|---|---|---|---|---|---|---|---|
| R | FF | R TT | delay | 83 | 0.72 | 0.68–0.76 | 0.73 | 0.66 |
| R | FF | R TT | hold_falling | 4 | 0.76 | 0.73–0.78 | 0.76 |  |
| R | FF | R TT | hold_rising | 34 | 0.72 | 0.58–0.80 | 0.73 |  |
| R | FF | R TT | min_pulse_width | 27 | 0.95 | 0.75–1.01 | 1.00 |  |
| R | FF | R TT | non_seq_hold_rising | 6 | 0.72 | 0.57–0.77 | 0.75 |  |
| R | FF | R TT | recovery_rising | 4 | 0.74 | 0.70–0.79 | 0.71 |  |
| R | FF | R TT | removal_rising | 4 | 0.73 | 0.70–0.77 | 0.75 |  |
| R | FF | R TT | setup_falling | 4 | 0.74 | 0.72–0.77 | 0.76 |  |
| R | FF | R TT | setup_rising | 34 | 0.73 | 0.61–0.77 | 0.75 |  |
| R | SS | R TT | delay | 83 | 1.47 | 1.30–1.55 | 1.45 | 1.9 |
| R | SS | R TT | hold_falling | 4 | 1.24 | 1.06–1.33 | 1.21 |  |
| R | SS | R TT | hold_rising | 34 | 1.37 | 1.20–1.51 | 1.37 |  |
| R | SS | R TT | min_pulse_width | 27 | 1.22 | 0.99–1.54 | 1.25 |  |
| R | SS | R TT | non_seq_hold_rising | 6 | 1.44 | 1.36–1.53 | 1.34 |  |
| R | SS | R TT | recovery_rising | 4 | 1.31 | 1.27–1.35 | 1.30 |  |
| R | SS | R TT | removal_rising | 4 | 1.40 | 1.30–1.51 | 1.36 |  |
| R | SS | R TT | setup_falling | 4 | 1.25 | 1.12–1.47 | 1.18 |  |
| R | SS | R TT | setup_rising | 34 | 1.42 | 1.22–1.68 | 1.38 |  |
| L | TT | R TT | delay | 35 | 0.78 | 0.75–0.80 | 0.79 |  |
| L | FF | L TT | delay | 35 | 0.74 | 0.71–0.77 | 0.75 | 0.66 |
| L | FF | R FF | delay | 35 | 0.82 | 0.79–0.85 | 0.82 |  |
| L | SS | L TT | delay | 35 | 1.44 | 1.35–1.49 | 1.41 | 1.9 |
| L | SS | R SS | delay | 35 | 0.75 | 0.71–0.77 | 0.75 |  |
| SL | TT | R TT | delay | 35 | 0.66 | 0.60–0.69 | 0.66 |  |
| SL | FF | SL TT | delay | 35 | 0.77 | 0.74–0.79 | 0.78 | 0.66 |
| SL | FF | R FF | delay | 35 | 0.70 | 0.66–0.76 | 0.71 |  |
| SL | SS | SL TT | delay | 35 | 1.39 | 1.32–1.45 | 1.37 | 1.9 |
| SL | SS | R SS | delay | 35 | 0.61 | 0.55–0.65 | 0.61 |  |
