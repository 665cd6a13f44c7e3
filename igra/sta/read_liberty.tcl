# Read every Liberty file named in IGRA_LIBERTY (one path per line) and list its cells.
# OpenSTA prints any warning or error itself; igra.verify collects them.
foreach lib [split [string trim $::env(IGRA_LIBERTY)] "\n"] {
  read_liberty $lib
}
foreach cell [get_lib_cells */*] {
  puts "igra-cell: [get_full_name $cell]"
}
