# Constraints of flows/pipeline.v; times in ps, capacitances in fF (the Igra library's units).
create_clock -name clk -period 500 [get_ports clk]
set_clock_transition 20 [get_clocks clk]
set_propagated_clock [get_clocks clk]
set_input_delay 50 -clock clk [get_ports {rst_n en a b c}]
set_output_delay 50 -clock clk [get_ports {y z}]
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]
