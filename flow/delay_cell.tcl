# Kept timing cells
# The RTL timing modules are plain logic, so each becomes its kit cells (flow/pestac_cells.v) before
# synthesis, and keep.tcl stops OpenROAD from touching them. The taps lose their keep, because Yosys
# would otherwise put an extra buffer between each line and its input.
foreach module {pestac_buffer pestac_wide_buffer pestac_flop pestac_inverter pestac_charge_gate} {
  chtype -set $module "t:$module\$*"
}
read_verilog -overwrite $::env(PESTAC_ROOT)/flow/pestac_cells.v
setattr -unset keep {pestac_delay$*/w:tap}
hierarchy -check -top $::env(DESIGN_NAME)
