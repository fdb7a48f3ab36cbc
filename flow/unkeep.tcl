# Supply pins of the kept cells
# global_connect skips cells marked dont_touch and would leave them unpowered, so we lift the mark
# while the grid is built. POST_PDN_TCL sets it again.
foreach instance [[ord::get_db_block] getInsts] {
  if {[$instance isDoNotTouch]} {
    $instance setDoNotTouch 0
  }
}
