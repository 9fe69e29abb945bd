# Interface timing of the boundary logic. The core side launches on a
# virtual clock and the pad side captures on the same clock.
create_clock -name core_clock -period 2.0

set_input_delay 0.2 -clock core_clock [all_inputs]
set_input_transition 0.1 [all_inputs]

set_output_delay 0.3 -clock core_clock [all_outputs]
set_load 0.05 [get_ports {pad_out[*]}]
set_load 0.02 [get_ports {pad_oe[*]}]
set_load 0.005 [get_ports ie]
