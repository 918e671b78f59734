# ============================================================================
# pre_floorplan.tcl   Cells of the SAR logic that the flow keeps
# ============================================================================

# The resizer removes every buffer before global placement. The enable
# delays hold each set gate open 0.9 ns past the clk fall at the slow corner,
# and the comparator clock buffers keep the comparator gates off the tree.
set_dont_touch [get_cells *bit_delay]
set_dont_touch [get_cells *comparator_clock]
