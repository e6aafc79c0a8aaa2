# phase cells
# The gaps between phi1, dump and guard are set by the instantiated cells of ctrl_phase and the wires
# between them, so the flow may neither resize, buffer nor remove them. Every net that one of them drives
# is kept as it is too. The two registers are left free, so that reset and the clock can be buffered.
set block [ord::get_db_block]
set kept 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match "phase.*" $name] && ![string match "*\$*" $name] } {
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

if { $kept != 20 || $kept_nets != 20 } {
  error "keep_phase: kept $kept cells and $kept_nets nets of ctrl_phase, expected 20 of each"
}
puts "keep_phase: kept $kept cells and $kept_nets nets of ctrl_phase"
