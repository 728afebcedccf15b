# Made-up constraints for the SDF tests
set_input_transition 20 [all_inputs]
set_load 2 [all_outputs]
