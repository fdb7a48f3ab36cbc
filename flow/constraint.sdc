# Conversion clock
create_clock -name clk -period 6.25 [get_ports clk]

# Photon and stop clocks
# EVENT and STOP clock the photon, start and finish flip-flops through the delay lines, so they are
# clocks here, at STOP's 50 MHz. Neither has a phase relation to CLK or to the other. The frame
# sequence keeps armed, the stage resets and HIT steady when they cross, and the stop aperture is
# judged against the falling STOP on its own.
create_clock -name event -period 20 [get_ports event]
create_clock -name stop -period 20 [get_ports stop]
set_clock_groups -name unrelated -asynchronous -group clk -group event -group stop

# Propagated clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Ports timed against CLK
# GRAY and COMP come from circuits clocked by CLK, and RST_N must be released against it.
set clocked_inputs [get_ports {frame rst_n comp gray[*]}]
set clocked_outputs [get_ports {charge_ref reset1 reset2 reset_ref park1 park2 code1[*] code2[*] hit1 hit2}]
set_input_delay -clock clk -max 2.0 $clocked_inputs
set_input_delay -clock clk -min 0.0 $clocked_inputs
set_output_delay -clock clk -max 2.0 $clocked_outputs
set_output_delay -clock clk -min 0.0 $clocked_outputs

# CHARGE1 and CHARGE2 follow EVENT and STOP alone, so they get no output delay. The gate-level run
# judges their width.

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
