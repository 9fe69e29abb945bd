# Interface timing of the variants' design, as the sample design's. Every
# chain drives its own output port.
create_clock -name core_clock -period 2.0

set_input_delay 0.2 -clock core_clock [all_inputs]
set_input_transition 0.1 [all_inputs]

set_output_delay 0.3 -clock core_clock [all_outputs]
set_load 0.01 [all_outputs]
