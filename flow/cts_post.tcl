# ----------------------------------------------------------------------------
# cts_post.tcl  clock net driven straight from the clk port
# ----------------------------------------------------------------------------
# Run by the stock flow after clock-tree synthesis (POST_CTS_TCL). clk reaches no
# register, only twenty clock gates and the comparator clock's gate within the 90 um
# die, and the macro drives it from a kit clkbuf_4 (set_driving_cell in the SDC).
# A tree of its own doubled the logic's power, so the buffers that
# clock_tree_synthesis placed come out.
set tree {}
foreach cell [get_cells -quiet {clkbuf_* delaybuf_*}] {
  lappend tree [get_full_name $cell]
}
if { [llength $tree] > 0 } {
  remove_buffers {*}$tree
}
estimate_parasitics -placement
