# The two-flop design against Igra's libraries: setup and hold checks between the flops.
# Environment: IGRA_LIBERTY (paths, one per line), IGRA_VERILOG (flows/two_flops.v), IGRA_SDC (written
# from the sign-off spec).
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
read_verilog $::env(IGRA_VERILOG)
link_design two_flops
read_sdc $::env(IGRA_SDC)
report_checks -from [get_pins ff1/CLK] -to [get_pins ff2/D] -path_delay max -format full -digits 3
report_checks -from [get_pins ff1/CLK] -to [get_pins ff2/D] -path_delay min -format full -digits 3
