# Library sanity

Written by `igra sanity` over Igra's libraries and, for comparison, the kit's shipped libraries that hold the same cells at the same flavour and corner (`--kit`); `make sanity` gives it every committed sample library. Every timing table (cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint) of every cell is checked on the axes its lu_table_template names. Counts are tables.

| check | finds |
|---|---|
| load | a delay or transition that falls as the load grows (along the template's total_output_net_capacitance) |
| slew | a transition that falls as the input transition grows (along the template's input_net_transition), and a delay that does where no exception kind explains it |
| negative | a transition below zero |
| empty | a table without values, or a value that is not a finite number |
| shape | values that do not fill the table's grid (index_1 rows by index_2 columns) |
| constant | a table of more than one point whose values are all equal |
| grid | an index given in the table that differs from its template's, or a template the library lacks |

A constraint table may legitimately be constant where it has a single point (a scalar template, or one-entry indices: nothing to vary), or where a model states a fixed margin on purpose (a memory macro's setup and hold, say); a standard cell's setup, hold, recovery, removal, non_seq and min_pulse_width boundaries move with the pins' transitions, which shift their 50 % crossings against the cell's internal switching, so in a cell library a constant table of more than one point is a finding, a constraint as much as a delay.

Exception kinds: a step against a check that one of these explains is counted and listed apart, not as a finding.

| kind | check | reason |
|---|---|---|
| early switching | slew | a delay may fall as the input transition grows where the delay is shorter than the input's transition: the stage switches at its own threshold, not at the input's 50 % point, and a slower input moves its 50 % crossing later than the output's (most at light loads) |
| later stage | slew | the transition of an arc that reaches the output through further stages (positive_unate or non_unate, or a rising_edge, falling_edge, preset or clear arc) is set by the last stage, which the input's transition reaches only through the earlier ones: flat in the input's transition, it falls by no more than the measurement's noise (the specification's sanity.noise bound) |
| step input | slew | a transition may fall as the input transition grows where the input's transition is no longer than the output's: in this step-input regime the output's edge is set by the stage and its load, flat in the input's transition, and falls by no more than the measurement's noise (the specification's sanity.noise bound) |
| drive-scaled loads | grid | the load index is the template's times one factor and every other index is the template's: the kit scales each cell's load points to its drive strength, and Igra measures each arc on the grid of the kit's table of that arc so that the two compare point by point |

## Igra's libraries

| library | cells | tables | load | slew | negative | empty | shape | constant | grid |
|---|---|---|---|---|---|---|---|---|---|
| samples/asap7_L_TT/DFFASRHQNx1.lib | 1 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/DFFHQNx1.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/DFFLQx4.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/DHLx2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/DLLx1.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/ICGx3.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_L_TT/SDFHx2.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/AND2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/AOI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/BUFx2.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/DFFASRHQNx1.lib | 1 | 58 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/DFFHQNx1.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/DFFLQx4.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/DHLx2.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/DLLx1.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/ICGx3.lib | 1 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/INVx1.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/NAND2xp5.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/NOR2xp33.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/OAI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/OR2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/SDFHx2.lib | 1 | 44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/TIEHIx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/TIELOx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/XNOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/XOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/igra_asap7_R_FF.lib | 19 | 277 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/AND2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/AOI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/BUFx2.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/DFFASRHQNx1.lib | 1 | 58 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/DFFHQNx1.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/DFFLQx4.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/DHLx2.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/DLLx1.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/ICGx3.lib | 1 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/INVx1.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/NAND2xp5.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/NOR2xp33.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/OAI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/OR2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/SDFHx2.lib | 1 | 44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/TIEHIx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/TIELOx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/XNOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/XOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/igra_asap7_R_SS.lib | 19 | 277 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/AND2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/AOI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/BUFx2.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/DFFASRHQNx1.lib | 1 | 58 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/DFFHQNx1.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/DFFLQx4.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/DHLx2.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/DLLx1.lib | 1 | 14 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/ICGx3.lib | 1 | 27 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/INVx1.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/NAND2xp5.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/NOR2xp33.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/OAI21xp5.lib | 1 | 12 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/OR2x2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/SDFHx2.lib | 1 | 44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/TIEHIx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/TIELOx1.lib | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/XNOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/XOR2xp5.lib | 1 | 16 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/igra_asap7_R_TT.lib | 19 | 277 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/DFFASRHQNx1.lib | 1 | 34 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/DFFHQNx1.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/DFFLQx4.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/DHLx2.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/DLLx1.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/ICGx3.lib | 1 | 8 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| samples/asap7_SL_TT/SDFHx2.lib | 1 | 4 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Exceptions (tables of each kind; after ≤, the largest fall it explains, in the library's time unit):

| library | early switching | later stage | step input | drive-scaled loads |
|---|---|---|---|---|
| samples/asap7_L_TT/DFFASRHQNx1.lib | 0 | 17 (≤ 0.618) | 0 | 0 |
| samples/asap7_L_TT/DFFHQNx1.lib | 0 | 2 (≤ 0.384) | 0 | 0 |
| samples/asap7_L_TT/DFFLQx4.lib | 0 | 2 (≤ 0.349) | 0 | 4 |
| samples/asap7_L_TT/DHLx2.lib | 0 | 4 (≤ 0.518) | 0 | 8 |
| samples/asap7_L_TT/DLLx1.lib | 0 | 4 (≤ 0.434) | 0 | 0 |
| samples/asap7_L_TT/ICGx3.lib | 0 | 4 (≤ 0.376) | 0 | 8 |
| samples/asap7_L_TT/SDFHx2.lib | 0 | 2 (≤ 0.483) | 0 | 4 |
| samples/asap7_R_FF/AND2x2.lib | 0 | 4 (≤ 0.449) | 0 | 8 |
| samples/asap7_R_FF/AOI21xp5.lib | 0 | 0 | 6 (≤ 0.152) | 12 |
| samples/asap7_R_FF/BUFx2.lib | 0 | 2 (≤ 0.253) | 0 | 4 |
| samples/asap7_R_FF/DFFASRHQNx1.lib | 0 | 17 (≤ 0.361) | 0 | 0 |
| samples/asap7_R_FF/DFFHQNx1.lib | 0 | 2 (≤ 0.478) | 0 | 0 |
| samples/asap7_R_FF/DFFLQx4.lib | 0 | 2 (≤ 0.212) | 0 | 4 |
| samples/asap7_R_FF/DHLx2.lib | 0 | 4 (≤ 0.395) | 0 | 8 |
| samples/asap7_R_FF/DLLx1.lib | 0 | 4 (≤ 0.471) | 0 | 0 |
| samples/asap7_R_FF/ICGx3.lib | 0 | 4 (≤ 0.503) | 0 | 8 |
| samples/asap7_R_FF/INVx1.lib | 0 | 0 | 2 (≤ 0.178) | 0 |
| samples/asap7_R_FF/NAND2xp5.lib | 0 | 0 | 4 (≤ 0.24) | 8 |
| samples/asap7_R_FF/NOR2xp33.lib | 0 | 0 | 4 (≤ 0.198) | 8 |
| samples/asap7_R_FF/OAI21xp5.lib | 0 | 0 | 6 (≤ 0.224) | 12 |
| samples/asap7_R_FF/OR2x2.lib | 0 | 4 (≤ 0.225) | 0 | 8 |
| samples/asap7_R_FF/SDFHx2.lib | 0 | 2 (≤ 0.357) | 0 | 4 |
| samples/asap7_R_FF/TIEHIx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/TIELOx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_FF/XNOR2xp5.lib | 0 | 4 (≤ 0.35) | 3 (≤ 0.408) | 16 |
| samples/asap7_R_FF/XOR2xp5.lib | 0 | 4 (≤ 0.37) | 4 (≤ 0.248) | 16 |
| samples/asap7_R_FF/igra_asap7_R_FF.lib | 0 | 53 (≤ 0.503) | 29 (≤ 0.408) | 116 |
| samples/asap7_R_SS/AND2x2.lib | 0 | 4 (≤ 0.274) | 0 | 8 |
| samples/asap7_R_SS/AOI21xp5.lib | 0 | 0 | 6 (≤ 0.226) | 12 |
| samples/asap7_R_SS/BUFx2.lib | 0 | 2 (≤ 0.247) | 0 | 4 |
| samples/asap7_R_SS/DFFASRHQNx1.lib | 0 | 17 (≤ 0.609) | 0 | 0 |
| samples/asap7_R_SS/DFFHQNx1.lib | 0 | 2 (≤ 0.363) | 0 | 0 |
| samples/asap7_R_SS/DFFLQx4.lib | 0 | 2 (≤ 0.301) | 0 | 4 |
| samples/asap7_R_SS/DHLx2.lib | 0 | 4 (≤ 0.474) | 0 | 8 |
| samples/asap7_R_SS/DLLx1.lib | 0 | 4 (≤ 0.39) | 0 | 0 |
| samples/asap7_R_SS/ICGx3.lib | 0 | 4 (≤ 0.254) | 0 | 8 |
| samples/asap7_R_SS/INVx1.lib | 0 | 0 | 2 (≤ 0.262) | 0 |
| samples/asap7_R_SS/NAND2xp5.lib | 0 | 0 | 4 (≤ 0.145) | 8 |
| samples/asap7_R_SS/NOR2xp33.lib | 0 | 0 | 4 (≤ 0.459) | 8 |
| samples/asap7_R_SS/OAI21xp5.lib | 0 | 0 | 6 (≤ 0.317) | 12 |
| samples/asap7_R_SS/OR2x2.lib | 0 | 4 (≤ 0.308) | 0 | 8 |
| samples/asap7_R_SS/SDFHx2.lib | 0 | 2 (≤ 0.342) | 0 | 4 |
| samples/asap7_R_SS/TIEHIx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/TIELOx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_SS/XNOR2xp5.lib | 0 | 4 (≤ 0.233) | 4 (≤ 0.282) | 16 |
| samples/asap7_R_SS/XOR2xp5.lib | 0 | 4 (≤ 0.591) | 4 (≤ 0.229) | 16 |
| samples/asap7_R_SS/igra_asap7_R_SS.lib | 0 | 53 (≤ 0.609) | 30 (≤ 0.459) | 116 |
| samples/asap7_R_TT/AND2x2.lib | 0 | 4 (≤ 0.422) | 0 | 8 |
| samples/asap7_R_TT/AOI21xp5.lib | 0 | 0 | 6 (≤ 0.271) | 12 |
| samples/asap7_R_TT/BUFx2.lib | 0 | 2 (≤ 0.165) | 0 | 4 |
| samples/asap7_R_TT/DFFASRHQNx1.lib | 0 | 17 (≤ 0.768) | 0 | 0 |
| samples/asap7_R_TT/DFFHQNx1.lib | 0 | 2 (≤ 0.667) | 0 | 0 |
| samples/asap7_R_TT/DFFLQx4.lib | 0 | 2 (≤ 0.434) | 0 | 4 |
| samples/asap7_R_TT/DHLx2.lib | 0 | 4 (≤ 0.403) | 0 | 8 |
| samples/asap7_R_TT/DLLx1.lib | 0 | 4 (≤ 0.431) | 0 | 0 |
| samples/asap7_R_TT/ICGx3.lib | 0 | 4 (≤ 0.401) | 0 | 8 |
| samples/asap7_R_TT/INVx1.lib | 0 | 0 | 2 (≤ 0.307) | 0 |
| samples/asap7_R_TT/NAND2xp5.lib | 0 | 0 | 4 (≤ 0.138) | 8 |
| samples/asap7_R_TT/NOR2xp33.lib | 0 | 0 | 4 (≤ 0.136) | 8 |
| samples/asap7_R_TT/OAI21xp5.lib | 0 | 0 | 5 (≤ 0.26) | 12 |
| samples/asap7_R_TT/OR2x2.lib | 0 | 4 (≤ 0.442) | 0 | 8 |
| samples/asap7_R_TT/SDFHx2.lib | 0 | 2 (≤ 0.677) | 0 | 4 |
| samples/asap7_R_TT/TIEHIx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/TIELOx1.lib | 0 | 0 | 0 | 0 |
| samples/asap7_R_TT/XNOR2xp5.lib | 0 | 4 (≤ 0.376) | 4 (≤ 0.179) | 16 |
| samples/asap7_R_TT/XOR2xp5.lib | 0 | 4 (≤ 0.445) | 4 (≤ 0.34) | 16 |
| samples/asap7_R_TT/igra_asap7_R_TT.lib | 0 | 53 (≤ 0.768) | 29 (≤ 0.34) | 116 |
| samples/asap7_SL_TT/DFFASRHQNx1.lib | 1 (≤ 1.52) | 17 (≤ 0.552) | 0 | 0 |
| samples/asap7_SL_TT/DFFHQNx1.lib | 0 | 2 (≤ 0.264) | 0 | 0 |
| samples/asap7_SL_TT/DFFLQx4.lib | 0 | 2 (≤ 0.551) | 0 | 4 |
| samples/asap7_SL_TT/DHLx2.lib | 0 | 4 (≤ 0.624) | 0 | 8 |
| samples/asap7_SL_TT/DLLx1.lib | 0 | 4 (≤ 0.617) | 0 | 0 |
| samples/asap7_SL_TT/ICGx3.lib | 0 | 4 (≤ 0.251) | 0 | 8 |
| samples/asap7_SL_TT/SDFHx2.lib | 0 | 2 (≤ 0.425) | 0 | 4 |

Findings:

none

## The kit's libraries, for comparison

| library | cells | tables | load | slew | negative | empty | shape | constant | grid |
|---|---|---|---|---|---|---|---|---|---|
| asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz | 42 | 10156 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz | 42 | 10156 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz | 42 | 10156 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz | 37 | 148 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz | 37 | 148 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 37 | 148 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz | 34 | 9176 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz | 34 | 9176 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz | 34 | 9176 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 33 | 872 | 0 | 13 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib | 33 | 872 | 0 | 9 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib | 33 | 872 | 0 | 10 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 33 | 872 | 0 | 8 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 33 | 872 | 0 | 16 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz | 56 | 932 | 0 | 8 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 56 | 876 | 0 | 6 | 0 | 0 | 0 | 0 | 0 |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 56 | 876 | 0 | 8 | 0 | 0 | 0 | 0 | 0 |

Exceptions (tables of each kind; after ≤, the largest fall it explains, in the library's time unit):

| library | early switching | later stage | step input | drive-scaled loads |
|---|---|---|---|---|
| asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz | 38 (≤ 2.03) | 2929 (≤ 0.469) | 2036 (≤ 0.116) | 7400 |
| asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz | 0 | 2994 (≤ 0.308) | 2082 (≤ 0.208) | 7400 |
| asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz | 0 | 2966 (≤ 0.231) | 2076 (≤ 0.181) | 7400 |
| asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz | 0 | 27 (≤ 0.724) | 40 (≤ 0.084) | 144 |
| asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz | 0 | 32 (≤ 0.181) | 42 (≤ 0.103) | 144 |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 0 | 32 (≤ 0.131) | 42 (≤ 0.091) | 144 |
| asap7sc7p5t_OA_RVT_FF_nldm_211120.lib.gz | 68 (≤ 5.97) | 2525 (≤ 0.293) | 1968 (≤ 0.126) | 6832 |
| asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz | 0 | 2588 (≤ 0.223) | 1998 (≤ 0.253) | 6832 |
| asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz | 4 (≤ 1.69) | 2566 (≤ 0.266) | 1993 (≤ 0.167) | 6832 |
| asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 2 (≤ 0.337) | 104 (≤ 0.956) | 0 | 152 |
| asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib | 0 | 105 (≤ 0.993) | 0 | 152 |
| asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib | 0 | 111 (≤ 0.988) | 0 | 152 |
| asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 0 | 109 (≤ 0.887) | 0 | 152 |
| asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 13 (≤ 2.59) | 93 (≤ 0.994) | 0 | 152 |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz | 25 (≤ 6.22) | 242 (≤ 0.489) | 213 (≤ 0.371) | 652 |
| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 1 (≤ 0.0919) | 214 (≤ 0.63) | 223 (≤ 0.5) | 568 |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 5 (≤ 1.18) | 212 (≤ 0.583) | 221 (≤ 0.39) | 568 |
