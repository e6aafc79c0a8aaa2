# The tree builder moves the clk pin of the clock buffer onto its own tree net, which a dont_touch cell
# refuses (ODB-0370), so the mark is lifted for the tree alone and restored in cts_repair.tcl.
[[ord::get_db_block] findInst phase.clock_buffer] setDoNotTouch 0
