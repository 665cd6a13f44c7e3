# The worst setup path of a design into a flip-flop data pin, pin by pin, for the transistor-level
# path check. Environment: IGRA_LIBERTY (paths, one per line), IGRA_VERILOG, IGRA_TOP, IGRA_SDC.
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
read_verilog $::env(IGRA_VERILOG)
link_design $::env(IGRA_TOP)
read_sdc $::env(IGRA_SDC)
report_checks -path_delay max -to [all_registers -edge_triggered -data_pins] -fields {slew} -digits 3
