# Discovered arcs beside the shipped Liberty

`igra compare-arcs` on 8 cells, R flavour, from the transistor netlists alone. Pins match case-insensitively; `when`, `function` and ff/latch expressions match as Boolean functions. Conventions for `when`: see igra/arcs.py.

Cells whose arc set, groups and functions equal the shipped ones: 7 of 8.

## DFFHQNx1

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFLQx4

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DHLx2

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DLLx1

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx3

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFHx2

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFASRHQNx1

46 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ASYNC_DFFHx1

46 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_201020_ASYNC_DFFHx1.lib: 1 differences

- ff clear_preset_var2: H in Igra, L shipped
  - evidence (ngspice, ASYNC_DFFHx1_ASAP7_75t_R-both-asserted.sp): with CLK=0, D=0, RESET=1, SET=1: QN 0.70 V, MH 0.70 V, MS 0.00 V, SH 0.00 V, SS 0.00 V. Igra writes var1 as the output and var2 as the inverse of the storage-loop net that follows the output in normal operation; `igra explain --cell ASYNC_DFFHx1 --nets MH,MS,SH,SS` draws the run.

