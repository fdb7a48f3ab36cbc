# Delay line stages
# The RTL stage is a plain wire, so every stage becomes one kit buffer (flow/pestac_buffer.v) before
# synthesis, and keep.tcl stops OpenROAD from touching it. The taps lose their keep, because Yosys
# would otherwise put an extra buffer between each line and its input.
chtype -set pestac_buffer {t:pestac_buffer$*}
read_verilog -overwrite $::env(PESTAC_ROOT)/flow/pestac_buffer.v
setattr -unset keep {pestac_delay$*/w:tap}
hierarchy -check -top $::env(DESIGN_NAME)
