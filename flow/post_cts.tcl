# ============================================================================
# post_cts.tcl   Timing repair after the clock tree
# ============================================================================

# The clock tree is kept as the tree builder left it. repair_timing once
# rebuffered the tree while it worked on the loop's port paths, which moved
# the bit gates 0.4 ns off the comparator gate and broke the hold race at the
# slow corner. Only nets that the clk port or a clock buffer drives are kept,
# because the timer counts the bit storage behind the enables as clock
# network too, and a kept DAC port net stopped the antenna repair (ODB-0373).
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ne "CLOCK"} {
        continue
    }
    set driver [$net getFirstOutput]
    if {$driver eq "NULL" || [string match sky130_fd_sc_hd__clkbuf_* [[[$driver getInst] getMaster] getName]]} {
        $net setDoNotTouch 1
    }
}

repair_timing_helper
detailed_placement
check_placement -verbose
