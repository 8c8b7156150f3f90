# Kit cells that drive or read the analog blocks, kept as they are

# The macro benches were sized around exactly these cells, so each is set
# dont_touch. A dont_touch load forbids buffering its net, though, and
# write_go and read_go reach more than the Liberty limit of eight loads. A
# kept cell on such a net stays free until the resizer has buffered it, and
# the hook after resizing sets the rest.

source [file join [file dirname [info script]] kit_cells.tcl]

set kit_cells 0
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![kit_cell_name [$inst getName]] } {
    continue
  }
  incr kit_cells
  set crowded 0
  foreach term [$inst getITerms] {
    set net [$term getNet]
    if { $net != "NULL" && [$term isInputSignal] && [llength [$net getITerms]] > 9 } {
      set crowded 1
    }
  }
  if { !$crowded } {
    $inst setDoNotTouch 1
    incr kept
  }
}

if { $kit_cells != $kit_cell_count } {
  error "keep_cells: found $kit_cells kit cells, expected $kit_cell_count"
}
puts "keep_cells: $kept of $kit_cells kit cells set dont_touch"
