# OpenSTA's delay calculation of one timing group (the only one between its pins in {{ liberty }}) at
# each (input transition, output load) of the independent check.
read_liberty {{ liberty }}
read_verilog {{ verilog }}
link_design top
{% for slew, load in points %}
set_input_transition {{ '%g' % slew }} [get_ports {{ related }}]
set_load {{ '%g' % load }} [get_ports {{ pin }}]
puts "igra-point {{ loop.index0 }}"
report_dcalc -from u/{{ related }} -to u/{{ pin }} -digits 5
{% endfor %}
