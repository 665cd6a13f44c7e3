# 2 GHz clock; inputs and outputs relative to it; the library's time unit is 1 ps, capacitance 1 fF.
create_clock -name clk -period 500 [get_ports clk]
set_input_delay 50 -clock clk [get_ports d]
set_output_delay 50 -clock clk [get_ports q]
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]
