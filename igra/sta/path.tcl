# The worst register-to-register setup path of a design, pin by pin, for the transistor-level path
# check (a path from an input port has no clock edge to launch it at transistor level).
# Environment: IGRA_LIBERTY (paths, one per line), IGRA_VERILOG, IGRA_TOP, IGRA_SDC.
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
read_verilog $::env(IGRA_VERILOG)
link_design $::env(IGRA_TOP)
read_sdc $::env(IGRA_SDC)
report_checks -path_delay max -from [all_registers -edge_triggered -clock_pins] \
  -to [all_registers -edge_triggered -data_pins] -fields {slew} -digits 3
