# tiny constraints (units of the library: ps, fF)

create_clock -name vclk -period 1000
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

set_input_transition 20 [all_inputs]
set_input_transition 30 [get_ports {c}]
set_load 2 [all_outputs]
