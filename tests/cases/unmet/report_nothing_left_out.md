# A characterisation report written for the tests, R FF

- kit: ASAP7 R flavour, FF corner, extracted netlist (asap7sc7p5t_28_R.sp)

## Left out of the written library

Nothing left out: every table kind written is within its bound.

A table kind whose median error misses the specification's bound at this flavour and corner is not written;
reports/unmet.md lists each by name until it passes.

## Median error per cell and table kind

| cell | netlist | kind | tables | median error | bound | independent experiment |
|---|---|---|---|---|---|---|
| INVx1 | extracted | cell_fall | 1 | 2.1 % | ≤ 10 % |  |

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| INVx1 | A->Y | cell_fall | 7×7 | 49 | 2.1 % | 4.0 % |
