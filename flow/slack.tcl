# Worst slacks of the routed leoretain_ctrl at one corner
foreach var {FLOW_RESULTS CORNER_LIB LEORETAIN_SDC SLACK_REPORT} {
  if { ![info exists ::env($var)] } {
    error "slack.tcl: $var is not set"
  }
}
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(LEORETAIN_SDC)
set_propagated_clock [all_clocks]

# kit cells still in place
source [file join [file dirname [info script]] kit_cells.tcl]
set kit_cells 0
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [kit_cell_name [$inst getName]] } {
    incr kit_cells
    if { [$inst isDoNotTouch] } {
      incr kept
    }
  }
}

# The data-out register holds sa_q from 1.0 ns after the falling edge at
# the registers' mean clock arrival, on the strength of this chain down to
# sae. It must be longer at every corner.
sta::redirect_string_begin
report_checks -path_delay min -fall_from [get_clocks clk] -to [get_ports sae] \
  -unconstrained -format full -digits 4
set release_path [sta::redirect_string_end]
set release_ns "missing"
if { [regexp {([-0-9.]+)\s+data arrival time} $release_path -> arrival] } {
  set clock_fall [expr {[get_property [get_clocks clk] period] / 2.0}]
  set release_ns [format %.4f [expr {$arrival - $clock_fall - [mean_clock_arrival clk]}]]
}

set report [open $::env(SLACK_REPORT) w]
puts $report "kit_cells = $kit_cells"
puts $report "kit_cells_dont_touch = $kept"
puts $report "sense_release_ns = $release_ns"
foreach check {-max -min} {
  sta::redirect_string_begin
  report_worst_slack $check -digits 4
  puts -nonewline $report [sta::redirect_string_end]
}
close $report
