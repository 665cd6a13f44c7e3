# {{ d.name }}: written by Igra from {{ spec.path.name }} (the sign-off spec); change the spec, not this file.
# Times in ps, capacitances in fF (the libraries' units).
current_design {{ d.top }}
create_clock -name {{ d.clock_port }} -period {{ d.period }} [get_ports {{ d.clock_port }}]
set_clock_uncertainty -setup {{ d.uncertainty_setup }} [get_clocks {{ d.clock_port }}]
set_clock_uncertainty -hold {{ d.uncertainty_hold }} [get_clocks {{ d.clock_port }}]
{% if propagated %}
set_propagated_clock [get_clocks {{ d.clock_port }}]
{% endif %}
set_input_delay {{ d.input_delay }} -clock {{ d.clock_port }} [all_inputs -no_clocks]
set_output_delay {{ d.output_delay }} -clock {{ d.clock_port }} [all_outputs]
set_input_transition {{ d.input_transition }} [all_inputs]
set_load {{ d.output_load }} [all_outputs]
set_max_transition {{ spec.max_transition }} [current_design]
set_max_capacitance {{ spec.max_capacitance }} [current_design]
{% if spec.derate_early != 1.0 %}
set_timing_derate -early {{ spec.derate_early }}
{% endif %}
{% if spec.derate_late != 1.0 %}
set_timing_derate -late {{ spec.derate_late }}
{% endif %}
