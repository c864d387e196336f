# tree4 has no clock; its ports are timed against a virtual clock
current_design tree4

create_clock -name wave -period 2.0
set_input_delay 0.4 -clock wave [all_inputs]
set_output_delay 0.4 -clock wave [all_outputs]
