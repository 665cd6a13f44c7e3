# Discovered arcs beside the shipped Liberty

`igra compare-arcs` on 33 cells, R flavour, from the transistor netlists alone. Pins match case-insensitively; `when`, `function` and ff/latch expressions match as Boolean functions. Conventions for `when`: see igra/arcs.py.

Cells whose arc set, groups and functions equal the shipped ones: 33 of 33.

## DFFASRHQNx1

46 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFHQNx1

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFHQNx2

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFHQNx3

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFHQx4

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFLQNx1

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFLQNx2

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFLQNx3

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DFFLQx4

5 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DHLx1

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DHLx2

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DHLx3

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DLLx1

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DLLx2

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## DLLx3

6 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx1

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx2

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx2p67DC

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx3

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx4DC

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx4

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx5

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx5p33DC

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx6p67DC

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## ICGx8DC

13 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFHx1

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFHx2

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFHx3

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFHx4

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFLx1

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFLx2

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFLx3

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


## SDFLx4

21 arcs discovered, compared with asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib: arc set, groups and functions equal the shipped ones


