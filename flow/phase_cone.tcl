# phase cone
# The cells that set the phase edges are found from the design: every instantiated cell of ctrl_phase that
# reaches a phase output through instantiated cells alone. The walk stops at the registers (named by Yosys
# with a $) and at anything outside ctrl_phase, so a buffer inserted inside the cone cuts it short and shows
# up as a kept cell outside it.
proc phase_cell { name } {
  return [expr { [string match "phase.*" $name] && ![string match "*\$*" $name] }]
}

proc phase_driver { net } {
  foreach term [$net getITerms] {
    if { [$term isOutputSignal] } {
      return [$term getInst]
    }
  }
  return "NULL"
}

proc phase_cone { block } {
  set queue {}
  foreach port {dump guard phi1 drive drive_b phi1_low drive_low drive_low_b} {
    set bterm [$block findBTerm $port]
    if { $bterm == "NULL" || [$bterm getNet] == "NULL" } {
      error "phase_cone: the design has no connected port $port"
    }
    set driver [phase_driver [$bterm getNet]]
    if { $driver == "NULL" || ![phase_cell [$driver getName]] } {
      error "phase_cone: port $port is not driven by a cell of ctrl_phase"
    }
    lappend queue [$bterm getNet]
  }

  set cone [dict create]
  while { [llength $queue] > 0 } {
    set net [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set inst [phase_driver $net]
    if { $inst == "NULL" } {
      continue
    }
    set name [$inst getName]
    if { ![phase_cell $name] || [dict exists $cone $name] } {
      continue
    }
    dict set cone $name $inst
    foreach input [$inst getITerms] {
      if { [$input isInputSignal] && [$input getNet] != "NULL" } {
        lappend queue [$input getNet]
      }
    }
  }
  return $cone
}
