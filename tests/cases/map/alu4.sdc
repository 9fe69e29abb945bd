# Input and output delays against a virtual clock, since the unit has no
# clock of its own
create_clock -name virtual -period 5.0

set_input_delay 0.2 -clock virtual [all_inputs]
set_input_transition 0.1 [all_inputs]

set_output_delay 0.3 -clock virtual [all_outputs]
set_load 0.01 [all_outputs]
