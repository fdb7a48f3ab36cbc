# Matched delay lines and CHARGE flip-flops
# The lines only match while their buffers, the nets between them and the flip-flops that they clock
# stay as synthesized, so the resizer may neither resize, move logic across, nor buffer any of them.
set kept_buffers {}
set kept_flops {}
foreach cell [get_cells *] {
  set name [get_full_name $cell]
  if {[regexp {_delay\.chain\[\d+\]\.buffer/cell$} $name]} {
    lappend kept_buffers $cell
  } elseif {[regexp {^(mark|start|finish)\[\d\]\$} $name]} {
    lappend kept_flops $cell
  }
}

if {[llength $kept_buffers] == 0 || [llength $kept_flops] != 6} {
  error "expected the delay line buffers and six CHARGE flip-flops, found [llength $kept_buffers] and [llength $kept_flops]"
}

set kept_nets {}
foreach cell $kept_buffers {
  lappend kept_nets [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
}

set_dont_touch $kept_buffers
set_dont_touch $kept_flops
set_dont_touch $kept_nets
puts "kept [llength $kept_buffers] delay line buffers, [llength $kept_nets] of their nets and [llength $kept_flops] CHARGE flip-flops"
