# One cell instance between ports: set the related pin's input transition and the output load, and
# report OpenSTA's delay calculation for the arc (interpolated from the Liberty tables).
# Environment: IGRA_LIBERTY (paths, one per line), IGRA_VERILOG, IGRA_FROM, IGRA_TO, IGRA_SLEW, IGRA_LOAD.
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
read_verilog $::env(IGRA_VERILOG)
link_design top
set_input_transition $::env(IGRA_SLEW) [get_ports $::env(IGRA_FROM)]
set_load $::env(IGRA_LOAD) [get_ports $::env(IGRA_TO)]
report_dcalc -from u/$::env(IGRA_FROM) -to u/$::env(IGRA_TO) -digits 5
