# INVx8 chain constraints (units of the library: ps, fF)

# Virtual clock
create_clock -name vclk -period 1000

# Input and output timing
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# Input slew and output load
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]
