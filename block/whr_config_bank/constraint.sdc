# whr_config_bank: the eight byte enables are one clock, high 0-5 ns of a 20 ns cycle
# (the latches are transparent while their enable is high and close on its falling edge).
# The numbers are block/timing.yaml's (with the corners, derates and RC): block/timing.py
# compares this file, and the SDC the block is signed off with, with them.
create_clock -name we -period 20 -waveform {0 5} [get_ports {we[*]}]
# d changes 2 ns after the enables fall and is stable from then until they fall again
set_input_delay  2.0 -clock we -clock_fall [get_ports {d[*]}]
set_output_delay 1.0 -clock we [get_ports {q[*]}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# design rules on every net (block/timing.yaml limits)
set_max_transition 0.75 [current_design]
set_max_capacitance 0.2 [current_design]
