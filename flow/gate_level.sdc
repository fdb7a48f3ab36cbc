# EVENT and STOP for the aperture of the stop flip-flops
# An EVENT that rises together with a falling STOP launches the photon mark at 10 ns. The replica
# rises at each falling STOP, so the hold check falls on that same edge and the setup check on the
# next one, 20 ns later.
create_clock -name event -period 20 -waveform {10 20} [get_ports event]
create_clock -name stop -period 20 -waveform {0 10} [get_ports stop]
create_generated_clock -name replica -source [get_ports stop] -edges {2 3 4} [get_pins {replica_flop/cell/Q}]
create_clock -name clk -period 6.25 [get_ports clk]
set_clock_groups -name unrelated -asynchronous -group clk -group {event stop replica}
set_propagated_clock [all_clocks]

# Drive and load, as in the flow
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
