# Kept timing cells and flip-flops
# The lines and the CHARGE timing only match while these cells, the nets that they drive and the
# flip-flops stay as synthesized, so the resizer may neither resize, move logic across, nor buffer them.
set cell_pattern {^(\S+_delay\.chain\[\d+\]\.buffer|\S*_load|\S*_flop|stop_invert|stage\[\d\]\.gate)/\w+$}
set flop_pattern {^((start|finish)\[\d\]|rearm)\$}

set kept_cells {}
set kept_flops {}
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if {[regexp $cell_pattern $name]} {
    lappend kept_cells $cell
  } elseif {[regexp $flop_pattern $name]} {
    lappend kept_flops $cell
  }
}

if {[llength $kept_cells] == 0 || [llength $kept_flops] != 5} {
  error "expected the kept timing cells and five flip-flops, found [llength $kept_cells] and [llength $kept_flops]"
}

# Nets driven by kept parts, except the rearm flip-flop's, which feeds synthesized logic
set kept_nets {}
foreach cell $kept_cells {
  lappend kept_nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}
foreach cell $kept_flops {
  if {![string match rearm* [get_full_name $cell]]} {
    lappend kept_nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
  }
}

set_dont_touch $kept_cells
set_dont_touch $kept_flops
set_dont_touch $kept_nets
puts "kept [llength $kept_cells] timing cells, [llength $kept_nets] of their nets and [llength $kept_flops] flip-flops"
