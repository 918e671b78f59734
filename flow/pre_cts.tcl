# ============================================================================
# pre_cts.tcl   Clock tree settings of the SAR logic
# ============================================================================

# The clock tree stops at the clock gates. A tree behind a gate would add
# about 0.5 ns at the slow corner to the comparator clock and to each bit
# enable, which drive only one port or two set gates. The tree builder also
# follows a clock through every gate input that is not a register clock pin,
# so it took the bit storage behind the enables for clock nets and built
# trees on the DAC ports. No net from a clock gate to a DAC port gets one.
set skipped {}
set cells [concat [get_cells *comparator_clock] [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*"] \
    [get_cells *bit_delay] [get_cells *store_*]]
foreach cell $cells {
    foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
        lappend skipped [get_full_name [get_nets -of_objects $pin]]
    }
}
set_cts_config -skip_nets $skipped

# The tree builder moves the comparator clock buffers onto its leaves, which
# it cannot do while they are kept.
unset_dont_touch [get_cells *comparator_clock]

# repair_timing after the tree stops with ODB-0445 on a tree with routing rules
set_cts_config -apply_ndr none
