# Delays and stop aperture of the routed logic at one corner
# Run by pestac/gate_level.py with OpenSTA. Nothing is derated: the SDF and the aperture are the
# corner's nominal timing.
foreach name {PESTAC_LIBERTY PESTAC_NETLIST PESTAC_SPEF PESTAC_SDC PESTAC_SDF} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_liberty $::env(PESTAC_LIBERTY)
read_verilog $::env(PESTAC_NETLIST)
link_design pestac_ctrl
read_spef $::env(PESTAC_SPEF)
read_sdc $::env(PESTAC_SDC)

write_sdf -divider / -include_typ -digits 4 -no_timestamp -no_version $::env(PESTAC_SDF)

# Setup and hold of each stop flip-flop against a rising photon mark
set flops [get_cells {finish[*]$*}]
if {[llength $flops] != 2} {
  error "expected two stop flip-flops, found [llength $flops]"
}
foreach flop $flops {
  set pin [get_pins -of_objects $flop -filter "lib_pin_name == D"]
  foreach delay {max min} {
    puts "aperture [get_full_name $flop] $delay"
    report_checks -path_delay $delay -from [get_clocks event] -rise_to $pin -format full_clock_expanded -digits 4
  }
}
