# A characterisation report written for the tests, R TT

- kit: ASAP7 R flavour, TT corner, extracted netlist (asap7sc7p5t_28_R.sp)

## Against the shipped tables, extracted netlists (DFFASRHQNx1)

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 9 | 5.6 % | 28.2 % |

## Left out of the written library

| left out | cells | netlist | measured | bound | specification key |
|---|---|---|---|---|---|
| cell ASYNC_DFFHx1 | ASYNC_DFFHx1 | plain | cell_fall 33.4 %, cell_rise 24.4 % | ≤ 25 % | kit_median.plain |
| non_seq_setup_rising | DFFASRHQNx1 | extracted | 30.8 % | ≤ 25 % | kit_median.constraint |
| SDFHx2 CLK->QN rising_edge | SDFHx2 | extracted | cell_rise 5.31 % at slew 31.1, load 32.7 | ≤ 5 % | offgrid |

A table kind whose median error misses the specification's bound at this flavour and corner is not written;
reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| ASYNC_DFFHx1 | plain | cell_fall | 9 | 33.4 % | ≤ 25 % |  |
| ASYNC_DFFHx1 | plain | cell_rise | 9 | 24.4 % | ≤ 25 % |  |
| DFFASRHQNx1 | extracted | cell_fall | 9 | 5.6 % | ≤ 10 % |  |
| DFFASRHQNx1 | extracted | non_seq_setup_rising | 2 | 30.8 % | ≤ 25 % |  |
| SDFHx2 | extracted | cell_rise | 8 | 4.1 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFASRHQNx1 | CLK->QN | cell_fall | 7×7 | 49 | 5.6 % | 28.2 % |
