# clock buffer kept again
[[ord::get_db_block] findInst phase.clock_buffer] setDoNotTouch 1

# repair after the tree
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement failed after timing repair: $message"
}
check_placement -verbose
