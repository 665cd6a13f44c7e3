###############################################################################
# Created by write_sdc
###############################################################################
current_design counter
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 340.0000 [get_ports {clk}]
set_clock_uncertainty -setup 10.0000 clk
set_clock_uncertainty -hold 5.0000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_input_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[0]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[1]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[2]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[3]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[4]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[5]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[6]}]
set_output_delay 68.0000 -clock [get_clocks {clk}] -add_delay [get_ports {count[7]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {count[7]}]
set_load -pin_load 2.0000 [get_ports {count[6]}]
set_load -pin_load 2.0000 [get_ports {count[5]}]
set_load -pin_load 2.0000 [get_ports {count[4]}]
set_load -pin_load 2.0000 [get_ports {count[3]}]
set_load -pin_load 2.0000 [get_ports {count[2]}]
set_load -pin_load 2.0000 [get_ports {count[1]}]
set_load -pin_load 2.0000 [get_ports {count[0]}]
set_input_transition 20.0000 [get_ports {clk}]
set_input_transition 20.0000 [get_ports {en}]
set_input_transition 20.0000 [get_ports {rst}]
###############################################################################
# Design Rules
###############################################################################
set_max_transition 320.0000 [current_design]
set_max_capacitance 46.0800 [current_design]
