# phase cells
# The gaps between the switch phases are set by the instantiated cells of ctrl_phase and the wires between
# them, so the flow may neither resize, buffer nor remove them. Every net that one of them drives is kept as
# it is too. The registers are left free, so that reset and the clock can be buffered.
source [file join [file dirname [info script]] phase_cone.tcl]

set block [ord::get_db_block]
set cone [phase_cone $block]

set kept 0
foreach inst [$block getInsts] {
  if { [phase_cell [$inst getName]] } {
    $inst setDoNotTouch 1
    incr kept
  }
}

set kept_nets 0
foreach net [$block getNets] {
  foreach term [$net getITerms] {
    if { [$term isOutputSignal] && [[$term getInst] isDoNotTouch] } {
      $net setDoNotTouch 1
      incr kept_nets
      break
    }
  }
}

# Every kept cell must lie in the cone of the phase outputs, and drive a net of its own.
if { $kept != [dict size $cone] || $kept_nets != $kept } {
  error "keep_phase: kept $kept cells and $kept_nets nets of ctrl_phase, where [dict size $cone] cells reach the phase outputs"
}
puts "keep_phase: kept $kept cells and $kept_nets nets of ctrl_phase"
