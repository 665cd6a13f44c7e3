# Igra characterisation, asap7_R_TT

- kit: ASAP7 R flavour, TT corner, extracted netlist (asap7sc7p5t_28_R.sp)
- inputs: normalized_driver_waveform PreDriver20.5:fall / PreDriver20.5:rise
- delay grid: 7 × 7 (delay_template_7x7)
- transients simulated: 0
- answered from cache: 49
- ngspice solve time (s): 0.0
- wall time (s): 0.5
- jobs: 8

Error = |Igra − shipped| / shipped, per grid point; per table its median and maximum.

| cell | arc | table | grid | transients | median error | max error |
|---|---|---|---|---|---|---|
| DFFHQNx1 | CLK->QN rising_edge | cell_rise | 7×7 | 49 | 5.1 % | 11.1 % |
| DFFHQNx1 | CLK->QN rising_edge | rise_transition | 7×7 | 49 | 2.8 % | 5.0 % |
| DFFHQNx1 | CLK->QN rising_edge | cell_fall | 7×7 | 49 | 6.8 % | 11.8 % |
| DFFHQNx1 | CLK->QN rising_edge | fall_transition | 7×7 | 49 | 4.7 % | 6.6 % |

Per table kind (median of the tables' median errors; worst point of any table):

| table kind | tables | median error | max error |
|---|---|---|---|
| cell_fall | 1 | 6.8 % | 11.8 % |
| cell_rise | 1 | 5.1 % | 11.1 % |
| fall_transition | 1 | 4.7 % | 6.6 % |
| rise_transition | 1 | 2.8 % | 5.0 % |
