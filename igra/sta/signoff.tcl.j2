# Sign-off timing of one routed design: its netlist and SPEF at every scene of the sign-off spec, each
# scene with its own libraries and RC corner; setup and hold reported at every scene all the same.
# Written by igra.signoff.sta from spec/signoff.toml; lines starting with igra- are read back by Igra.
{% for lib in libraries %}
read_liberty {{ lib }}
{% endfor %}
read_verilog {{ netlist }}
link_design {{ top }}
{% for rc, spef in spefs.items() %}
read_spef -name {{ rc }} {{ spef }}
{% endfor %}
{% for s in scenes %}
define_scene {{ s.name }} -mode default -liberty { {{ s.libraries | join(' ') }} } -spef {{ s.rc_corner }}
{% endfor %}
# the SDC after define_scene (else set_load is lost); the routed clock tree is propagated
read_sdc {{ sdc }}
set_propagated_clock [all_clocks]
write_sdc -no_timestamp -digits 4 {{ held_sdc }}
foreach port [get_ports *] {
  puts "igra-port: [get_full_name $port] [get_property $port direction]"
}
puts "igra-annotation:"
report_parasitic_annotation -report_unannotated

foreach scene { {{ scenes | map(attribute='name') | join(' ') }} } {
  foreach delay {max min} {
    puts "igra-worst: $scene $delay"
    report_checks -scenes $scene -path_delay $delay -format full_clock_expanded -fields {slew cap} -digits 3
  }
  puts "igra-violators: $scene"
  report_check_types -scenes $scene -max_slew -max_capacitance -min_pulse_width -violators -digits 3
  # -violators leaves out a slack within 1e-15 of zero in SI units (1 fF); the worst pin of each check is
  # printed (VIOLATED) at any negative slack, and every check must be there
  puts "igra-limits: $scene"
  report_check_types -scenes $scene -max_slew -max_capacitance -min_pulse_width -digits 3
}
{% for p in paths %}

# the path {{ p.label }}, edge by edge
puts "igra-path: {{ p.scene }} {{ p.delay }}"
report_checks -scenes {{ p.scene }} -path_delay {{ p.delay }} -format full_clock_expanded -fields {slew cap} -digits 3 \
  {{ p.options | join(' \\\n  ') }}
{% endfor %}
puts "igra-done"
