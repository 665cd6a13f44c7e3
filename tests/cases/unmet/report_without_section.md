# A characterisation report written for the tests written before the accuracy gate, R FF

- kit: ASAP7 R flavour, FF corner, extracted netlist (asap7sc7p5t_28_R.sp)

## Tables

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| INVx1 | A->Y | cell_fall | 7×7 | 49 | 2.1 % | 4.0 % |
