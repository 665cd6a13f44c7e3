# Corners and flavours

Error against the shipped library of the same flavour and corner, extracted netlists: per table kind the median of the tables' median errors (worst point in brackets).

| flavour | corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| R | TT | 4.7 % (15.1 %) | 5.3 % (13.1 %) | 2.8 % (5.2 %) | 4.2 % (7.6 %) |
| R | FF | 4.0 % (29.7 %) | 3.9 % (12.9 %) | 1.8 % (15.9 %) | 2.5 % (5.5 %) |
| R | SS | 6.9 % (15.0 %) | 7.6 % (13.2 %) | 4.1 % (7.6 %) | 7.0 % (9.6 %) |
| L | TT | 4.4 % (31.3 %) | 4.1 % (14.1 %) | 2.0 % (18.1 %) | 3.0 % (6.0 %) |
| L | FF | 3.4 % (26.9 %) | 2.8 % (13.8 %) | 1.1 % (18.3 %) | 1.7 % (6.6 %) |
| L | SS | 5.9 % (35.8 %) | 6.0 % (14.1 %) | 3.2 % (15.5 %) | 5.1 % (7.5 %) |
| SL | TT | 3.6 % (28.4 %) | 3.2 % (15.3 %) | 1.3 % (17.4 %) | 2.2 % (10.6 %) |
| SL | FF | 2.7 % (29.1 %) | 2.1 % (14.8 %) | 0.8 % (17.2 %) | 1.3 % (13.2 %) |
| SL | SS | 5.1 % (32.8 %) | 5.0 % (15.8 %) | 2.3 % (18.0 %) | 3.8 % (8.3 %) |

Delay of each characterised delay table (cell_rise, cell_fall) against the same table of the reference run: per table the median ratio over its grid, then the median over tables. For information, the sky130 corner ratios of the reference document (and2_0) beside them.

| flavour | corner | against | tables | median ratio | range | sky130 (reference) |
|---|---|---|---|---|---|---|
| R | FF | R TT | 52 | 0.71 | 0.69–0.74 | 0.66 |
| R | SS | R TT | 52 | 1.49 | 1.42–1.55 | 1.9 |
| L | TT | R TT | 52 | 0.79 | 0.75–0.81 |  |
| L | FF | L TT | 52 | 0.74 | 0.71–0.78 | 0.66 |
| L | FF | R FF | 52 | 0.82 | 0.79–0.85 |  |
| L | SS | L TT | 52 | 1.44 | 1.35–1.49 | 1.9 |
| L | SS | R SS | 52 | 0.75 | 0.71–0.77 |  |
| SL | TT | R TT | 52 | 0.66 | 0.60–0.71 |  |
| SL | FF | SL TT | 52 | 0.77 | 0.74–0.81 | 0.66 |
| SL | FF | R FF | 52 | 0.70 | 0.66–0.78 |  |
| SL | SS | SL TT | 52 | 1.39 | 1.32–1.45 | 1.9 |
| SL | SS | R SS | 52 | 0.61 | 0.55–0.65 |  |
