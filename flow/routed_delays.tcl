# ============================================================================
# routed_delays.tcl   Path delays of the routed SAR logic at one corner
# ============================================================================

# ROUTED_LIBERTY names the corner's Liberty file, ROUTED_RESULTS the flow's
# results and ROUTED_OUT the folder for the reports.
set out $::env(ROUTED_OUT)

read_liberty $::env(ROUTED_LIBERTY)
read_db      $::env(ROUTED_RESULTS)/6_final.odb
read_sdc     $::env(ROUTED_RESULTS)/6_final.sdc
read_spef    $::env(ROUTED_RESULTS)/6_final.spef

# The sampling clock times only the clear, and its false path through the set
# gates would hide the enable's fall that the MSB enable report follows.
delete_clock [get_clocks sample]

# The converter benches take each corner as it is, without the sign-off
# derate.
set_timing_derate -early 1.0
set_timing_derate -late  1.0

# ----------------------------------------------------------------------------
# Clock paths from the clk port
# ----------------------------------------------------------------------------

# The comparator clock, the MSB enable on to its DAC port, and the code MSB
foreach channel {1 2} {
    set delay [get_pins "channel${channel}.decision\\\[9\\\].bit_delay/A"]
    foreach edge {rise fall} {
        report_checks -unconstrained -path_delay max_$edge -to [get_ports comp_clk$channel] \
            -format json > $out/clock.$channel.$edge.json
        report_checks -unconstrained -path_delay max_$edge -through $delay \
            -to [get_ports "dac${channel}_p\[8\]"] -format json > $out/enable.$channel.$edge.json
        report_checks -unconstrained -path_delay max_$edge -to [get_ports "code${channel}\[9\]"] \
            -format json > $out/flop_clock.$channel.$edge.json
    }
}

# ----------------------------------------------------------------------------
# MSB storage of the P side, as arcs
# ----------------------------------------------------------------------------

# Each stage is a cell arc and the wire to the next pin, for the edge at the
# cell's output.
set stream [open $out/arcs.txt w]
foreach channel {1 2} {
    set bit   "channel${channel}.decision\\\[9\\\]"
    set store "$bit.store_p"
    set stages [list \
        clkdlybuf4s50_1 $bit.bit_delay/A             $bit.bit_delay/X        $store.set_gate/B \
        clkinv_2        channel${channel}.higher_p_gate/A channel${channel}.higher_p_gate/Y $store.set_gate/A \
        nand2_1         $store.set_gate/A            $store.set_gate/Y       $store.drive_gate/A \
        nand2_4         $store.drive_gate/A          $store.drive_gate/Y     "dac${channel}_p\[8\]"]
    foreach {model input output next} $stages {
        set next_pin [expr {[string match dac* $next] ? [get_ports $next] : [get_pins $next]}]
        set arc  [get_timing_edges -from [get_pins $input] -to [get_pins $output]]
        set wire [get_timing_edges -from [get_pins $output] -to $next_pin]
        foreach edge {rise fall} {
            set delay [expr {[get_property $arc delay_max_$edge] + [get_property $wire delay_max_$edge]}]
            puts $stream "$model $channel $edge $delay [get_property $next_pin slew_max_$edge]"
        }
    }
}
close $stream
