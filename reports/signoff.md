# Sign-off through layout

- spec: signoff.toml; Igra's libraries: FF samples/asap7_R_FF/igra_asap7_R_FF.lib, SS samples/asap7_R_SS/igra_asap7_R_SS.lib, TT samples/asap7_R_TT/igra_asap7_R_TT.lib; the kit's: its shipped NLDM libraries (R, every family) of each corner
- flow: OpenROAD-flow-scripts, platform asap7, LIB_FILES = Igra's TT library without the cells the LEF does not lay out (ASYNC_DFFHx1_ASAP7_75t_R); counter 32 s, 0 DRC violations; pipeline 28 s, 0 DRC violations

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
| counter | the transistor-level judge within the specification's timed_path bound, 10 %, of OpenSTA at every pin | passed |
| pipeline | no generic cell after synthesis | passed |
| pipeline | no Liberty warning in the flow's logs | passed |
| pipeline | no DRC violation after detailed routing | passed |
| pipeline | the flow holds the spec's constraints | passed |
| pipeline | OpenSTA prints no warning | passed |
| pipeline | every driver of a net annotated by the SPEF | passed |
| pipeline | OpenSTA holds the spec's constraints and scenes | passed |
| pipeline | limits met (max slew, max capacitance, min pulse width) | passed |
| pipeline | checks the spec requires are met | passed |
| pipeline | the transistor-level judge within the specification's timed_path bound, 10 %, of OpenSTA at every pin | passed |
| pipeline | the wire experiment goes the way RC corners ("Effect on One Path") states, in ngspice too | passed |

## The transistor-level judge

The worst path of each check at the scene that signs it off, and of every check whose verdict differs between the libraries, simulated in ngspice (igra/signoff/judge.py): the cells of the path and of every load on its nets from the kit's extracted netlists, the path's nets as the SPEF wires them, the scene's model card, voltage and temperature, the ports driven as the spec says; each stage's side inputs at every level that passes its edge (the latest arrival kept for setup, the earliest for hold), the cells that only load the path switching with it for setup (their largest capacitance) and held for hold. Arrivals are times since the section's first pin (the port where the clock or the data enters); the bound: ngspice within the specification's timed_path bound, 10 %, of OpenSTA with Igra's libraries at every pin (relative to at least 1 ps, the delay_floor). The check at the capturing register is measured by `igra verify`'s independent experiment at the slews the simulation gives its pins, so the ngspice slack owes no number to either library.

| design | scene | check | path | worst pin | slack Igra | slack kit | slack ngspice | verdict Igra / kit / ngspice |
|---|---|---|---|---|---|---|---|---|
| counter | SS | setup | count[0]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (setup) | 7.4 % | 20.1 | 35.3 | 40.7 | met / met / met |
| counter | FF | hold | count[7]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (hold) | 6.7 % | 46.6 | 40.5 | 46.2 | met / met / met |
| pipeline | SS | setup | l5 → y (output external delay) | 7.1 % | 19.6 | 35.3 | 29.9 | met / met / met |
| pipeline | FF | hold | rst_n → r1 (removal) | 5.3 % | 22.3 | 20.2 | 23.7 | met / met / met |

Verdicts that differ between Igra's libraries and the kit's, decided by the judge: none differ.

**counter SS setup**: count[0]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (setup); side inputs: _061_: A=0; _067_: B=1; _097_: A=0; _101_: A2=0, B=1; count[0]$_SDFFE_PP0P_: D 0->1; 1 sensitisation simulated, 1 switched the whole path; the deck: judge/counter-SS-setup.sp in the run folder

| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |
|---|---|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 29.4 | 30.1 | +1.5 ps (4.7 %) | -0.7 ps (2.3 %) |
| launch | ^ clkbuf_1_0__f_clk/Y | BUFx2_ASAP7_75t_R | 66.0 | 61.4 | 62.2 | +3.8 ps (5.7 %) | -0.8 ps (1.2 %) |
| launch | ^ count[0]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 66.1 | 61.6 | 62.3 | +3.8 ps (5.8 %) | -0.7 ps (1.2 %) |
| launch | v count[0]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 158.3 | 146.2 | 150.4 | +7.9 ps (5.0 %) | -4.3 ps (2.9 %) |
| launch | ^ _061_/Y | NOR2xp33_ASAP7_75t_R | 217.8 | 203.6 | 203.3 | +14.5 ps (6.6 %) | +0.3 ps (0.1 %) |
| launch | v _067_/Y | NAND2xp5_ASAP7_75t_R | 281.5 | 262.8 | 260.8 | +20.7 ps (7.4 %) | +2.0 ps (0.8 %) |
| launch | v _097_/Y | OR2x2_ASAP7_75t_R | 337.1 | 314.6 | 313.5 | +23.5 ps (7.0 %) | +1.1 ps (0.3 %) |
| launch | ^ _101_/Y | OAI21xp5_ASAP7_75t_R | 358.2 | 334.9 | 332.2 | +26.0 ps (7.3 %) | +2.7 ps (0.8 %) |
| launch | ^ count[7]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 358.3 | 335.0 | 332.3 | +26.0 ps (7.3 %) | +2.7 ps (0.8 %) |
| capture | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 28.3 | 30.1 | +1.5 ps (4.7 %) | -1.7 ps (6.0 %) |
| capture | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 65.6 | 57.6 | 60.8 | +4.8 ps (7.3 %) | -3.3 ps (5.7 %) |
| capture | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 65.7 | 57.6 | 60.9 | +4.8 ps (7.4 %) | -3.3 ps (5.7 %) |
| capture | library setup time | | 17.3 | 18.4 | 17.9 (independent, at 29.5 / 21.9 ps (data / clock), to 0.12 ps; Igra's value consistent ±δ) | | |
| | slack | | 20.1 | 35.3 | 40.7 | | |

**counter FF hold**: count[7]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (hold); side inputs: _098_: B=1; _101_: A1=0, B=1; 1 more cycle before the launch; 2 sensitisations simulated, 1 switched the whole path; the deck: judge/counter-FF-hold.sp in the run folder

| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |
|---|---|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| launch | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 18.0 | 16.7 | 17.4 | +0.6 ps (3.5 %) | -0.7 ps (3.9 %) |
| launch | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 34.4 | 31.5 | 32.1 | +2.3 ps (6.6 %) | -0.6 ps (1.9 %) |
| launch | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 34.5 | 31.6 | 32.2 | +2.3 ps (6.7 %) | -0.6 ps (1.8 %) |
| launch | v count[7]$_SDFFE_PP0P_/QN | DFFHQNx1_ASAP7_75t_R | 76.0 | 70.0 | 72.7 | +3.3 ps (4.3 %) | -2.8 ps (3.9 %) |
| launch | ^ _098_/Y | NAND2xp5_ASAP7_75t_R | 87.1 | 80.4 | 83.6 | +3.5 ps (4.0 %) | -3.2 ps (3.9 %) |
| launch | v _101_/Y | OAI21xp5_ASAP7_75t_R | 95.0 | 88.2 | 91.8 | +3.3 ps (3.4 %) | -3.6 ps (4.0 %) |
| launch | v count[7]$_SDFFE_PP0P_/D | DFFHQNx1_ASAP7_75t_R | 95.1 | 88.3 | 91.8 | +3.3 ps (3.4 %) | -3.6 ps (4.0 %) |
| capture | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 18.0 | 17.1 | 17.4 | +0.6 ps (3.5 %) | -0.2 ps (1.4 %) |
| capture | ^ clkbuf_1_1__f_clk/Y | BUFx2_ASAP7_75t_R | 34.4 | 32.9 | 32.1 | +2.3 ps (6.7 %) | +0.8 ps (2.4 %) |
| capture | ^ count[7]$_SDFFE_PP0P_/CLK | DFFHQNx1_ASAP7_75t_R | 34.5 | 33.0 | 32.2 | +2.3 ps (6.7 %) | +0.8 ps (2.5 %) |
| capture | library hold time | | 9.0 | 11.2 | 8.5 (independent, at 10.7 / 10.5 ps (data / clock), to 0.12 ps; Igra's value consistent ±δ) | | |
| | slack | | 46.6 | 40.5 | 46.2 | | |

**pipeline SS setup**: l5 → y (output external delay); side inputs: l5: D 1->0; 1 sensitisation simulated, 1 switched the whole path; the deck: judge/pipeline-SS-setup.sp in the run folder

| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |
|---|---|---|---|---|---|---|---|
| launch | v clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| launch | v clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 32.2 | 30.3 | 30.6 | +1.6 ps (4.9 %) | -0.4 ps (1.2 %) |
| launch | v clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 63.6 | 59.4 | 60.3 | +3.4 ps (5.3 %) | -0.9 ps (1.5 %) |
| launch | v clkbuf_1_1__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 96.7 | 90.0 | 91.3 | +5.4 ps (5.6 %) | -1.2 ps (1.4 %) |
| launch | ^ ck_inv_11/Y | INVx1_ASAP7_75t_R | 109.3 | 101.9 | 101.5 | +7.8 ps (7.1 %) | +0.3 ps (0.3 %) |
| launch | ^ l5/CLK | DHLx2_ASAP7_75t_R | 109.4 | 101.9 | 101.6 | +7.8 ps (7.1 %) | +0.3 ps (0.3 %) |
| launch | v l5/Q | DHLx2_ASAP7_75t_R | 171.3 | 158.5 | 162.2 | +9.0 ps (5.3 %) | -3.7 ps (2.3 %) |
| launch | v output9/Y | BUFx2_ASAP7_75t_R | 210.0 | 194.3 | 199.7 | +10.3 ps (4.9 %) | -5.4 ps (2.8 %) |
| launch | v y | out | 210.4 | 194.7 | 200.1 | +10.3 ps (4.9 %) | -5.4 ps (2.8 %) |
| | slack | | 19.6 | 35.3 | 29.9 | | |

**pipeline FF hold**: rst_n → r1 (removal); side inputs: no side input; 1 sensitisation simulated, 1 switched the whole path; the deck: judge/pipeline-FF-hold.sp in the run folder

| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |
|---|---|---|---|---|---|---|---|
| launch | ^ rst_n | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| launch | ^ hold12/Y | BUFx2_ASAP7_75t_R | 16.7 | 15.7 | 16.0 | +0.7 ps (4.0 %) | -0.4 ps (2.5 %) |
| launch | ^ input8/Y | BUFx2_ASAP7_75t_R | 30.6 | 28.9 | 29.6 | +1.0 ps (3.3 %) | -0.7 ps (2.4 %) |
| launch | ^ r1/RESETN | DFFASRHQNx1_ASAP7_75t_R | 30.7 | 29.0 | 29.7 | +1.0 ps (3.3 %) | -0.7 ps (2.4 %) |
| capture | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| capture | ^ clkbuf_regs_0_clk/Y | BUFx2_ASAP7_75t_R | 16.8 | 15.9 | 16.1 | +0.7 ps (3.9 %) | -0.2 ps (1.1 %) |
| capture | ^ clkbuf_0_clk_regs/Y | BUFx2_ASAP7_75t_R | 30.4 | 29.0 | 29.0 | +1.5 ps (4.8 %) | +0.0 ps (0.1 %) |
| capture | ^ clkbuf_1_0__f_clk_regs/Y | BUFx2_ASAP7_75t_R | 45.4 | 43.3 | 43.0 | +2.4 ps (5.3 %) | +0.3 ps (0.7 %) |
| capture | ^ r1/CLK | DFFASRHQNx1_ASAP7_75t_R | 45.5 | 43.4 | 43.1 | +2.4 ps (5.3 %) | +0.3 ps (0.8 %) |
| capture | library removal time | | 17.9 | 20.4 | 17.9 (independent, at 8.3 / 8.6 ps (data / clock), to 0.12 ps; Igra's value consistent ±δ) | | |
| | slack | | 22.3 | 20.2 | 23.7 | | |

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

5 of 119 stages; the transistor-level judge decides 5 of them, those on the paths it simulates (a stage's delay from its pins' simulated arrivals; a library check time by the independent experiment at the simulated slews).

- counter SS setup: ^ clkbuf_0_clk/Y (BUFx2_ASAP7_75t_R): Igra 31.5 ps, kit 28.3 ps (+3.2 ps, 11 % of max(|kit|, 1 ps)); ngspice 30.1 ps: Igra is nearer (1.5 against 1.7 ps)
- counter SS setup: ^ clkbuf_1_1__f_clk/Y (BUFx2_ASAP7_75t_R): Igra 34.1 ps, kit 29.2 ps (+4.9 ps, 17 % of max(|kit|, 1 ps)); ngspice 30.8 ps: the kit is nearer (3.3 against 1.6 ps)
- counter FF hold: ^ clkbuf_1_1__f_clk/Y (BUFx2_ASAP7_75t_R): Igra 16.4 ps, kit 14.8 ps (+1.6 ps, 11 % of max(|kit|, 1 ps)); ngspice 14.7 ps: the kit is nearer (1.6 against 0.1 ps)
- counter FF hold: library hold time: Igra 9.0 ps, kit 11.2 ps (-2.2 ps, 20 % of max(|kit|, 5 ps)); the independent experiment 8.5 ps: Igra is nearer (0.5 against 2.7 ps)
- pipeline FF hold: library removal time: Igra 17.9 ps, kit 20.4 ps (-2.5 ps, 12 % of max(|kit|, 5 ps)); the independent experiment 17.9 ps: Igra is nearer (0.0 against 2.5 ps)

## The wire experiment of RC corners, "Effect on One Path" (pipeline)

The routed pipeline's SPEF scaled by Igra (spef.scaled), timed with Igra's libraries: setup at SS, hold at FF. The paths: setup l5 → y, hold rst_n → r1 (the worst of the typical case, timed again in each case).

Scaled: the data nets of the worst setup and hold paths.

| case | C | R | setup slack (ps) | hold slack (ps) | hold: data arrival | hold: capturing clock | worst setup | worst hold |
|---|---|---|---|---|---|---|---|---|
| C low | -20 % | +0 % | 20.558 | 22.236 | 90.615 | 45.498 | 20.558 | 22.236 |
| C and R low | -20 % | -20 % | 20.630 | 22.201 | 90.577 | 45.498 | 20.630 | 22.201 |
| typical | +0 % | +0 % | 19.559 | 22.315 | 90.718 | 45.498 | 19.559 | 22.315 |
| C high | +20 % | +0 % | 18.555 | 22.394 | 90.822 | 45.498 | 18.555 | 22.394 |
| C and R high | +20 % | +20 % | 18.478 | 22.429 | 90.861 | 45.498 | 18.478 | 22.429 |

As RC corners ("Effect on One Path") states: setup slack smallest with the slowest wires, hold slack with the fastest. From the slowest wires to the fastest, the hold path's data arrives 0.284 ps earlier and its capturing clock 0.000 ps earlier.

In ngspice (the judge, each path with the slowest and the fastest wires), the data's arrival at the endpoint since the path's origin, OpenSTA's beside it: setup path with C and R high 201.332 ps (OpenSTA 211.522 ps); setup path with C and R low 198.943 ps (OpenSTA 209.370 ps); hold path with C and R high 29.857 ps (OpenSTA 30.861 ps); hold path with C and R low 29.577 ps (OpenSTA 30.577 ps). Later with the slower wires on both paths, as in OpenSTA.

Scaled: every net.

| case | C | R | setup slack (ps) | hold slack (ps) | hold: data arrival | hold: capturing clock | worst setup | worst hold |
|---|---|---|---|---|---|---|---|---|
| C low | -20 % | +0 % | 21.489 | 22.525 | 90.615 | 45.249 | 21.489 | 22.525 |
| C and R low | -20 % | -20 % | 21.629 | 22.573 | 90.577 | 45.171 | 21.629 | 22.573 |
| typical | +0 % | +0 % | 19.559 | 22.315 | 90.718 | 45.498 | 19.559 | 22.315 |
| C high | +20 % | +0 % | 17.612 | 22.105 | 90.822 | 45.748 | 17.612 | 22.105 |
| C and R high | +20 % | +20 % | 17.474 | 22.053 | 90.861 | 45.830 | 17.474 | 22.053 |

Not as RC corners ("Effect on One Path") states: hold slack is smallest with C and R high (22.053 ps), not with C and R low (22.573 ps); hold slack is largest with C and R low (22.573 ps), not with C and R high (22.053 ps). From the slowest wires to the fastest, the hold path's data arrives 0.284 ps earlier and its capturing clock 0.659 ps earlier.


## The flow's logs

- counter: warnings by code (the gate above fails on those about the libraries): DEF UNITS does × 1, EST-0027 × 1, GRT-0246 × 2, GUI-0010 × 10, GUI-0066 × 2, GUI-0076 × 1, Ignoring module counter × 1; LEF masters without a Liberty cell, none instantiated: 183
- pipeline: warnings by code (the gate above fails on those about the libraries): CTS-0041 × 1, DEF UNITS does × 1, EST-0027 × 1, GRT-0246 × 2, GUI-0010 × 10, GUI-0066 × 2, GUI-0076 × 1; LEF masters without a Liberty cell, none instantiated: 183

## The kit's own libraries in OpenSTA

The kit's corners disagree on the timing groups of XOR2, XNOR2 and HAxp5 (FF against TT), so read together OpenSTA would time those arcs of one scene with another corner's tables (warning 1111); each scene of the kit is therefore timed in a run of its own. Warnings OpenSTA prints on the kit's libraries (not a gate: they are the kit's): Warning 1212 × 60.
