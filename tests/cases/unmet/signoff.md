# Sign-off through layout (a case written for the tests)

## The transistor-level judge

| design | scene | check | path | worst pin | slack Igra | slack kit | slack ngspice | verdict Igra / kit / ngspice |
|---|---|---|---|---|---|---|---|---|
| counter | SS | setup | count[0]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (setup) | 7.4 % | 20.1 | 35.3 | 40.7 | met / met / met |
| pipeline | FF | hold | rst_n → r1 (removal) | 5.3 % | 22.3 | 20.2 | 23.7 | met / met / met |

**counter SS setup**: count[0]$_SDFFE_PP0P_ → count[7]$_SDFFE_PP0P_ (setup)

| | pin or line | cell | OpenSTA Igra (ps) | OpenSTA kit (ps) | ngspice (ps) | Igra − ngspice | kit − ngspice |
|---|---|---|---|---|---|---|---|
| launch | ^ clk | in | 0.0 | 0.0 | 0.0 | +0.0 ps (0.0 %) | +0.0 ps (0.0 %) |
| capture | library setup time | | 17.3 | 18.4 | 17.9 | | |

## Stages of the worst paths

| | pin or line | cell | Igra (ps) | kit (ps) | difference |
|---|---|---|---|---|---|
| capture | ^ clkbuf_0_clk/Y | BUFx2_ASAP7_75t_R | 31.5 | 28.3 | +3.2 ps (11 %) **beyond 10 %** |

## Stages beyond 10 % of the kit's

5 of 119 stages; the transistor-level judge decides 5 of them, those on the paths it simulates.

## The wire experiment of RC corners, "Effect on One Path" (pipeline)
