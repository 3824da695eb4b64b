# whr_parity_store: two latch enables, write (we) then check (chk) in one 20 ns cycle.
# Latches are transparent while their GATE is high and close on its falling edge.
# The numbers are block/timing.yaml's (with the corners, derates and RC): block/timing.py
# compares this file, and the SDC the block is signed off with, with them.
create_clock -name we  -period 20 -waveform {0 5}   [get_ports we]
create_clock -name chk -period 20 -waveform {10 15} [get_ports chk]
# the data word changes 1 ns after the check phase ends and is stable before we opens
set_input_delay  1.0 -clock chk -clock_fall [get_ports {d[*]}]
set_output_delay 1.0 -clock we  [get_ports {q[*] par}]
set_output_delay 1.0 -clock chk [get_ports err]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
# design rules on every net (block/timing.yaml limits)
set_max_transition 0.75 [current_design]
set_max_capacitance 0.2 [current_design]
