# Static timing of flows/pipeline.v on an Igra library: setup and hold checks from the Liberty tables,
# then the same checks from the SDF that OpenSTA writes and reads back.
# Environment: IGRA_LIBERTY (paths, one per line), IGRA_VERILOG, IGRA_SDC (written from the sign-off spec),
# IGRA_SDF (the SDF to write).
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
read_verilog $::env(IGRA_VERILOG)
link_design pipeline
read_sdc $::env(IGRA_SDC)

# The worst path of the design, then the worst one into a flop or latch data pin (setup/hold checks of
# the library; "No paths found." while the library has none).
proc igra_checks {stage} {
  puts "igra-stage: $stage"
  foreach delay {max min} {
    report_checks -path_delay $delay -fields {slew cap} -digits 3
    report_checks -path_delay $delay -to [get_pins {r*/D l*/D}] -fields {slew cap} -digits 3
  }
  puts "igra-worst-setup: [sta::format_time [sta::worst_slack_cmd max] 3]"
  puts "igra-worst-hold: [sta::format_time [sta::worst_slack_cmd min] 3]"
}

igra_checks liberty
write_sdf -digits 3 $::env(IGRA_SDF)
puts "igra-sdf-written: $::env(IGRA_SDF)"
read_sdf $::env(IGRA_SDF)
report_annotated_delay -report_unannotated
igra_checks sdf
