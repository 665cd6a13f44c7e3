# Sign-off through layout

- spec: signoff.toml; Igra's libraries: FF samples/asap7_R_FF/igra_asap7_R_FF.lib, SS samples/asap7_R_SS/igra_asap7_R_SS.lib, TT samples/asap7_R_TT/igra_asap7_R_TT.lib; the kit's: its shipped NLDM libraries (R, every family) of each corner
- flow: OpenROAD-flow-scripts, platform asap7, LIB_FILES = Igra's TT library without the cells the LEF does not lay out (ASYNC_DFFHx1_ASAP7_75t_R); counter 79 s, 0 DRC violations; pipeline 44 s, 0 DRC violations

## Verdicts

Worst slack (ps) per scene, Igra's libraries / the kit's on the same routed netlist and SPEF. Required by the spec (≥ 0 ps) are marked *.

| design | scene | library, RC corner | setup Igra | setup kit | hold Igra | hold kit | verdict Igra | verdict kit |
|---|---|---|---|---|---|---|---|---|
| counter | TT | TT, typical | 108.1* | 117.1 | 48.8* | 49.3 | setup met, hold met | setup met, hold met |
| counter | SS | SS, RCworst | 20.1* | 35.3 | 40.3 | 41.2 | setup met, hold met | setup met, hold met |
| counter | FF | FF, RCbest | 152.8 | 157.7 | 46.6* | 40.5 | setup met, hold met | setup met, hold met |
| pipeline | TT | TT, typical | 92.3* | 100.3 | 9.2* | 8.3 | setup met, hold met | setup met, hold met |
| pipeline | SS | SS, RCworst | 19.6* | 35.3 | -13.5 | -9.9 | setup met, hold VIOLATED | setup met, hold VIOLATED |
| pipeline | FF | FF, RCbest | 131.9 | 136.1 | 22.3* | 20.2 | setup met, hold met | setup met, hold met |

Verdicts that differ between Igra's libraries and the kit's: none.

## Gates

| design | gate | result |
|---|---|---|
| counter | no generic cell after synthesis | passed |
| counter | no Liberty warning in the flow's logs | passed |
| counter | no DRC violation after detailed routing | passed |
| counter | the flow holds the spec's constraints | passed |
| counter | OpenSTA prints no warning | passed |
| counter | every driver of a net annotated by the SPEF | passed |
| counter | OpenSTA holds the spec's constraints and scenes | passed |
| counter | limits met (max slew, max capacitance, min pulse width) | passed |
| counter | checks the spec requires are met | passed |
| pipeline | no generic cell after synthesis | passed |
| pipeline | no Liberty warning in the flow's logs | passed |
| pipeline | no DRC violation after detailed routing | passed |
| pipeline | the flow holds the spec's constraints | passed |
| pipeline | OpenSTA prints no warning | passed |
| pipeline | every driver of a net annotated by the SPEF | passed |
| pipeline | OpenSTA holds the spec's constraints and scenes | passed |
| pipeline | limits met (max slew, max capacitance, min pulse width) | passed |
| pipeline | checks the spec requires are met | passed |

## Stages of the worst paths

Each worst path of Igra's timing, stage by stage (a pin's delay is the net to it and the arc of its cell since the pin before), and the same path timed edge by edge with the kit's libraries. Difference relative to the kit's stage, at least 1 ps for a delay and 5 ps for a library check time.

### counter

**TT setup**: count[3]$_SDFFE_PP0P_ → count[3] (output external delay), slack Igra 108.1 ps, the kit on this path 117.1 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 23.4 | 22.0 | +1.3 ps (6 %) |
| launch | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 22.8 | 21.6 | +1.2 ps (5 %) |
| launch | ^ count[3]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.3 | 0.3 | -0.0 ps (0 %) |
| launch | v count[3]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 54.5 | 50.9 | +3.6 ps (7 %) |
| launch | ^ _055_/Y | INVx1_ASAP7_75t_R | 22.9 | 22.0 | +0.9 ps (4 %) |
| launch | ^ output6/Y | BUFx2_ASAP7_75t_R | 29.5 | 27.5 | +1.9 ps (7 %) |
| launch | ^ count[3] | out | 0.5 | 0.5 | +0.0 ps (0 %) |

**TT hold**: rst → count[3]$_SDFFE_PP0P_ (hold), slack Igra 48.8 ps, the kit on this path 49.3 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ rst | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ input2/Y | BUFx2_ASAP7_75t_R | 27.6 | 25.8 | +1.9 ps (7 %) |
| launch | v _083_/Y | NOR2xp33_ASAP7_75t_R | 17.9 | 16.8 | +1.1 ps (6 %) |
| launch | v count[3]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 0.0 | 0.0 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 23.4 | 22.0 | +1.3 ps (6 %) |
| capture | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 22.8 | 21.6 | +1.2 ps (5 %) |
| capture | ^ count[3]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.3 | 0.3 | -0.0 ps (0 %) |
| capture |  library hold time |  | 13.3 | 12.4 | +0.9 ps (7 %) |

**SS setup**: count[0]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (setup), slack Igra 20.1 ps, the kit on this path 35.3 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 29.4 | +2.2 ps (7 %) |
| launch | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 34.4 | 32.0 | +2.4 ps (7 %) |
| launch | ^ count[0]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.2 | 0.2 | -0.0 ps (0 %) |
| launch | v count[0]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 92.2 | 84.6 | +7.6 ps (9 %) |
| launch | ^ _061_/Y | NOR2xp33_ASAP7_75t_R | 59.5 | 57.4 | +2.0 ps (4 %) |
| launch | v _067_/Y | NAND2xp5_ASAP7_75t_R | 63.7 | 59.2 | +4.5 ps (8 %) |
| launch | v _097_/Y | OR2x2_ASAP7_75t_R | 55.6 | 51.8 | +3.8 ps (7 %) |
| launch | ^ _101_/Y | OAI21xp5_ASAP7_75t_R | 21.2 | 20.3 | +0.8 ps (4 %) |
| launch | ^ count[7]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 0.0 | 0.1 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 28.3 | +3.2 ps (11 %) **beyond 10 %** |
| capture | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 34.1 | 29.2 | +4.9 ps (17 %) **beyond 10 %** |
| capture | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.1 | 0.1 | +0.0 ps (2 %) |
| capture |  library setup time |  | -17.3 | -18.4 | +1.1 ps (6 %) |

**SS hold**: rst → count[3]$_SDFFE_PP0P_ (hold), slack Igra 40.3 ps, the kit on this path 41.2 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ rst | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ input2/Y | BUFx2_ASAP7_75t_R | 38.4 | 35.3 | +3.1 ps (9 %) |
| launch | v _083_/Y | NOR2xp33_ASAP7_75t_R | 26.5 | 24.1 | +2.4 ps (10 %) |
| launch | v count[3]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 0.0 | 0.0 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 29.4 | +2.2 ps (7 %) |
| capture | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 34.4 | 32.0 | +2.4 ps (7 %) |
| capture | ^ count[3]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.3 | 0.3 | -0.0 ps (0 %) |
| capture |  library hold time |  | 21.4 | 19.5 | +1.9 ps (10 %) |

**FF setup**: count[3]$_SDFFE_PP0P_ → count[3] (output external delay), slack Igra 152.8 ps, the kit on this path 157.7 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 18.0 | 17.1 | +0.9 ps (5 %) |
| launch | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 16.4 | 15.8 | +0.6 ps (4 %) |
| launch | ^ count[3]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.3 | 0.3 | -0.0 ps (0 %) |
| launch | v count[3]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 37.8 | 35.9 | +1.9 ps (5 %) |
| launch | ^ _055_/Y | INVx1_ASAP7_75t_R | 15.9 | 15.4 | +0.5 ps (3 %) |
| launch | ^ output6/Y | BUFx2_ASAP7_75t_R | 20.3 | 19.2 | +1.0 ps (5 %) |
| launch | ^ count[3] | out | 0.5 | 0.5 | +0.0 ps (0 %) |

**FF hold**: count[7]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (hold), slack Igra 46.6 ps, the kit on this path 40.5 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 18.0 | 16.7 | +1.3 ps (8 %) |
| launch | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 16.4 | 14.8 | +1.6 ps (11 %) **beyond 10 %** |
| launch | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.1 | 0.1 | +0.0 ps (2 %) |
| launch | v count[7]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 41.5 | 38.4 | +3.1 ps (8 %) |
| launch | ^ _098_/Y | NAND2xp5_ASAP7_75t_R | 11.1 | 10.5 | +0.6 ps (6 %) |
| launch | v _101_/Y | OAI21xp5_ASAP7_75t_R | 8.0 | 7.8 | +0.2 ps (3 %) |
| launch | v count[7]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 0.0 | 0.1 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 18.0 | 17.1 | +0.9 ps (5 %) |
| capture | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 16.4 | 15.7 | +0.6 ps (4 %) |
| capture | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 0.1 | 0.1 | -0.0 ps (0 %) |
| capture |  library hold time |  | 9.0 | 11.2 | -2.2 ps (20 %) **beyond 10 %** |

### pipeline

**TT setup**: l5 → y (output external delay), slack Igra 92.3 ps, the kit on this path 100.6 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | v clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | v clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 23.3 | 22.2 | +1.1 ps (5 %) |
| launch | v clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 20.1 | 19.0 | +1.1 ps (6 %) |
| launch | v clkbuf_1_1__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 21.3 | 19.9 | +1.3 ps (7 %) |
| launch | ^ ck_inv_11/Y | INVx1_ASAP7_75t_R | 8.2 | 7.8 | +0.4 ps (5 %) |
| launch | ^ l5/CLK | DHLx2_ASAP7_75t_R | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | v l5/Q | DHLx2_ASAP7_75t_R | 39.8 | 37.1 | +2.7 ps (7 %) |
| launch | v output9/Y | BUFx2_ASAP7_75t_R | 24.5 | 22.9 | +1.5 ps (7 %) |
| launch | v y | out | 0.5 | 0.5 | +0.0 ps (0 %) |

**TT hold**: rst_n → r1 (removal), slack Igra 9.2 ps, the kit on this path 8.3 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ rst_n | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ hold12/Y | BUFx2_ASAP7_75t_R | 21.6 | 20.0 | +1.6 ps (8 %) |
| launch | ^ input8/Y | BUFx2_ASAP7_75t_R | 19.1 | 17.9 | +1.2 ps (7 %) |
| launch | ^ r1/RESETN | DFFASRHQNx1_ASAP7_75t_R | 0.1 | 0.1 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 21.6 | 20.4 | +1.3 ps (6 %) |
| capture | ^ clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 18.8 | 17.8 | +1.0 ps (6 %) |
| capture | ^ clkbuf_1_0__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 20.8 | 19.6 | +1.1 ps (6 %) |
| capture | ^ r1/CLK | DFFASRHQNx1_ASAP7_75t_R | 0.1 | 0.1 | -0.0 ps (0 %) |
| capture |  library removal time |  | 25.3 | 26.8 | -1.5 ps (6 %) |

**SS setup**: l5 → y (output external delay), slack Igra 19.6 ps, the kit on this path 35.3 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | v clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | v clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 32.2 | 30.3 | +2.0 ps (6 %) |
| launch | v clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 31.4 | 29.1 | +2.3 ps (8 %) |
| launch | v clkbuf_1_1__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 33.0 | 30.6 | +2.4 ps (8 %) |
| launch | ^ ck_inv_11/Y | INVx1_ASAP7_75t_R | 12.7 | 11.8 | +0.8 ps (7 %) |
| launch | ^ l5/CLK | DHLx2_ASAP7_75t_R | 0.0 | 0.0 | -0.0 ps (0 %) |
| launch | v l5/Q | DHLx2_ASAP7_75t_R | 61.9 | 56.6 | +5.2 ps (9 %) |
| launch | v output9/Y | BUFx2_ASAP7_75t_R | 38.7 | 35.7 | +3.0 ps (8 %) |
| launch | v y | out | 0.5 | 0.5 | +0.0 ps (0 %) |

**SS hold**: rst_n → r1 (removal), slack Igra -13.5 ps, the kit on this path -9.9 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ rst_n | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ hold12/Y | BUFx2_ASAP7_75t_R | 28.8 | 26.2 | +2.6 ps (10 %) |
| launch | ^ input8/Y | BUFx2_ASAP7_75t_R | 28.5 | 26.1 | +2.4 ps (9 %) |
| launch | ^ r1/RESETN | DFFASRHQNx1_ASAP7_75t_R | 0.1 | 0.1 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 28.9 | 26.8 | +2.1 ps (8 %) |
| capture | ^ clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 28.1 | 26.1 | +2.1 ps (8 %) |
| capture | ^ clkbuf_1_0__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 31.2 | 28.9 | +2.3 ps (8 %) |
| capture | ^ r1/CLK | DFFASRHQNx1_ASAP7_75t_R | 0.1 | 0.1 | -0.0 ps (0 %) |
| capture |  library removal time |  | 37.5 | 35.4 | +2.1 ps (6 %) |

**FF setup**: l5 → y (output external delay), slack Igra 131.9 ps, the kit on this path 136.1 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | v clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | v clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 17.8 | 17.0 | +0.8 ps (5 %) |
| launch | v clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 14.1 | 13.5 | +0.6 ps (4 %) |
| launch | v clkbuf_1_1__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 14.9 | 14.2 | +0.7 ps (5 %) |
| launch | ^ ck_inv_11/Y | INVx1_ASAP7_75t_R | 5.7 | 5.5 | +0.2 ps (4 %) |
| launch | ^ l5/CLK | DHLx2_ASAP7_75t_R | 0.0 | 0.0 | -0.0 ps (0 %) |
| launch | ^ l5/Q | DHLx2_ASAP7_75t_R | 28.9 | 27.6 | +1.3 ps (5 %) |
| launch | ^ output9/Y | BUFx2_ASAP7_75t_R | 16.2 | 15.5 | +0.7 ps (4 %) |
| launch | ^ y | out | 0.5 | 0.5 | +0.0 ps (0 %) |

**FF hold**: rst_n → r1 (removal), slack Igra 22.3 ps, the kit on this path 20.2 ps

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| launch | ^ rst_n | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| launch | ^ hold12/Y | BUFx2_ASAP7_75t_R | 16.7 | 15.7 | +1.1 ps (7 %) |
| launch | ^ input8/Y | BUFx2_ASAP7_75t_R | 13.9 | 13.2 | +0.6 ps (5 %) |
| launch | ^ r1/RESETN | DFFASRHQNx1_ASAP7_75t_R | 0.2 | 0.2 | -0.0 ps (0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | +0.0 ps (0 %) |
| capture | ^ clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 16.8 | 15.9 | +0.8 ps (5 %) |
| capture | ^ clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 13.7 | 13.1 | +0.6 ps (4 %) |
| capture | ^ clkbuf_1_0__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 14.9 | 14.3 | +0.7 ps (5 %) |
| capture | ^ r1/CLK | DFFASRHQNx1_ASAP7_75t_R | 0.1 | 0.1 | +0.0 ps (0 %) |
| capture |  library removal time |  | 17.9 | 20.4 | -2.5 ps (12 %) **beyond 10 %** |

## Stages beyond 10 % of the kit's

5 of 119 stages, listed for the transistor-level judge (issue 17), which decides which library is right.

- counter SS setup: ^ clkbuf_0_clk/Y (BUFx2_ASAP7_75t_R): Igra 31.5 ps, kit 28.3 ps (+3.2 ps, 11 % of max(|kit|, 1 ps))
- counter SS setup: ^ clkbuf_1_1__f_clk/Y (BUFx2_ASAP7_75t_R): Igra 34.1 ps, kit 29.2 ps (+4.9 ps, 17 % of max(|kit|, 1 ps))
- counter FF hold: ^ clkbuf_1_1__f_clk/Y (BUFx2_ASAP7_75t_R): Igra 16.4 ps, kit 14.8 ps (+1.6 ps, 11 % of max(|kit|, 1 ps))
- counter FF hold: library hold time: Igra 9.0 ps, kit 11.2 ps (-2.2 ps, 20 % of max(|kit|, 5 ps))
- pipeline FF hold: library removal time: Igra 17.9 ps, kit 20.4 ps (-2.5 ps, 12 % of max(|kit|, 5 ps))

## The flow's logs

- counter: warnings by code (the gate above fails on those about the libraries): DEF UNITS does × 1, EST-0027 × 1, GRT-0246 × 2, GUI-0010 × 10, GUI-0066 × 2, GUI-0076 × 1, Ignoring module counter × 1; LEF masters without a Liberty cell, none instantiated: 183
- pipeline: warnings by code (the gate above fails on those about the libraries): CTS-0041 × 1, DEF UNITS does × 1, EST-0027 × 1, GRT-0246 × 2, GUI-0010 × 10, GUI-0066 × 2, GUI-0076 × 1; LEF masters without a Liberty cell, none instantiated: 183

## The kit's own libraries in OpenSTA

The kit's corners disagree on the timing groups of XOR2, XNOR2 and HAxp5 (FF against TT), so read together OpenSTA would time those arcs of one scene with another corner's tables (warning 1111); each scene of the kit is therefore timed in a run of its own. Warnings OpenSTA prints on the kit's libraries (not a gate: they are the kit's): Warning 1212 × 60.
