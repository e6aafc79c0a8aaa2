# phase edges on the routed design
# Each edge of the switch phases is reported from the clk edge that starts it, at the earliest and the latest,
# through the pins that make it in a dump clock, for the capacitors of both ranges. The request edges are taken
# through the late clock (request_gate/A_N), so the enable must settle before the late clock falls. The enable
# is reported too, and the bench judges it against the late clock's arrival in guard_fall. A transmission
# gate closes with drive and opens with drive_b, the later of its two gates.
source [file join [file dirname [info script]] phase_cone.tcl]

set report $::env(REPORTS_DIR)/6_phase_edges.rpt
set handle [open $report w]
puts $handle "phase edges and worst slack of each corner, written by flow/phase_edges.tcl"
close $handle

proc phase_section { report title } {
  set handle [open $report a]
  puts $handle "=========================================================================="
  puts $handle $title
  puts $handle "--------------------------------------------------------------------------"
  close $handle
}

# kept cells, against the cone of the phase outputs
set block [ord::get_db_block]
set cone [phase_cone $block]
set kept 0
foreach inst [$block getInsts] {
  if { [phase_cell [$inst getName]] && [$inst isDoNotTouch] } {
    incr kept
  }
}
dict for {name inst} $cone {
  if { ![$inst isDoNotTouch] } {
    error "phase_edges: $name reaches a phase output in the routed design but is not kept"
  }
}
if { $kept != [dict size $cone] } {
  error "phase_edges: $kept kept cells of ctrl_phase in the routed design, where [dict size $cone] reach the phase outputs"
}

set edges {
  guard_fall       fall {phase.request_gate/A_N phase.guard_gate/A} guard fall
  dump_rise        fall {phase.request_gate/A_N phase.dump_gate/B} dump rise
  phi1_fall        fall {phase.request_gate/A_N phase.moving_gate/A phase.phi1_gate/A} phi1 fall
  drive_rise       fall {phase.request_gate/A_N phase.settled_gate/B phase.drive_gate/A} drive rise
  phi1_low_fall    fall {phase.request_gate/A_N phase.moving_gate/A phase.phi1_low_gate/A} phi1_low fall
  drive_low_rise   fall {phase.request_gate/A_N phase.settled_gate/B phase.drive_low_gate/A} drive_low rise
  dump_fall        rise {phase.request_gate/A_N phase.dump_gate/A} dump fall
  guard_rise       rise {phase.request_gate/A_N phase.guard_gate/B} guard rise
  drive_b_rise     rise {phase.request_gate/A_N phase.settled_gate/A phase.drive_gate/A} drive_b rise
  phi1_rise        rise {phase.request_gate/A_N phase.moving_gate/B phase.phi1_gate/A} phi1 rise
  drive_low_b_rise rise {phase.request_gate/A_N phase.settled_gate/A phase.drive_low_gate/A} drive_low_b rise
  phi1_low_rise    rise {phase.request_gate/A_N phase.moving_gate/B phase.phi1_low_gate/A} phi1_low rise
}

# The range stays tied to normal in control.sv until the frame control drives it, so the range pins of the
# low-light gates hold a constant and their edges have no path. Case analysis puts those pins in the low-light
# range while the edges are reported, and is lifted before the next corner's slack.
set low_range_pins [get_pins {phase.phi1_low_gate/B phase.drive_low_gate/B}]

foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  phase_section $report "worst slack corner $corner"
  set handle [open $report a]
  puts $handle [format "setup %.4f" $setup]
  puts $handle [format "hold %.4f" $hold]
  close $handle

  set_case_analysis 1 $low_range_pins

  foreach {edge start pins port end} $edges {
    set through {}
    foreach pin $pins {
      lappend through -through [get_pins $pin]
    }
    foreach delay {min max} {
      phase_section $report "edge $edge corner $corner delay $delay"
      report_checks -corner $corner -unconstrained -path_delay $delay \
        -${start}_from [get_ports clk] {*}$through -${end}_to [get_ports $port] \
        -format full_clock_expanded -fields {input_pin} -digits 4 >> $report
    }
  }

  # enable at the request gate, against the late clock in guard_fall
  phase_section $report "edge enable corner $corner delay max"
  report_checks -corner $corner -unconstrained -path_delay max \
    -fall_from [get_clocks clk] -to [get_pins phase.request_gate/B] \
    -format full_clock_expanded -fields {input_pin} -digits 4 >> $report

  unset_case_analysis $low_range_pins
}
