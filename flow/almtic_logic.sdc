# ============================================================================
# almtic_logic.sdc   Timing constraints of the Almtic SAR logic
# ============================================================================

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

set clk_period      6.25

# bit loop budget at the slow corner
set gate_budget     0.35
set decision_budget 2.20
set latch_budget    1.20
set dac_budget      2.00

# Sampling clocks and reset are placed 4.7 ns after a clk rising edge, with up
# to 50 ps of bench skew.
set sample_time     4.70
set sample_skew     0.05

# The comparator's reset returns a decision high 0.96 ns after its clock
# falls at ss, 1.7 V, -40 C (transient of the comparator alone, 4.8 fF on
# each decision). The check counts 1.5 ns from the clk fall at the
# comparator clock gate, which also covers the gate's own delay.
set reset_max       1.50

# A set must last until the bit's hold gate has taken over. The set gate's
# fall, the drive gate's rise into the MSB load and the hold gate's fall,
# less the set gate's rise from its enable, take 0.49 ns at the slow corner
# (Liberty).
set set_time        0.50

set io_delay        [expr {0.2 * $clk_period}]

# loads in pF: DAC driver gates at 1.7 fF/um and 4 fF of route
set dac_loads {
    8   0.035
    7   0.020
    6   0.012
    5   0.008
    4   0.007
    3   0.006
    2   0.006
    1   0.006
    0   0.006
}
set comp_clk_load   0.010
set output_load     0.010

# ----------------------------------------------------------------------------
# Clock, drivers, loads, derates
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# The sampling clocks, as one virtual clock. Both rise 4.7 ns after a clk
# rising edge, 50 ns apart, and this one rises at the early end of their
# skew. Its period holds a whole number of clk periods, so each clk edge
# meets the sampling edge that follows it.
set sample_rise [expr {$sample_time - $sample_skew}]
create_clock -name sample -period 50.0 -waveform [list $sample_rise [expr {$sample_rise + 25.0}]]

set placed  [get_ports {ck1 ck2 rst_n}]
set inputs  [get_ports {trim_in[*] trim_load}]
set outputs [get_ports {code1[*] code2[*] valid1 valid2 dout[*] dvalid dch trim_col_n[*] trim_row_n[*]}]

# bench sources: 50 Ohm with 100 ps edges
set_input_transition 0.06 [get_ports clk]
set_input_transition 0.06 $placed
set_input_transition 0.06 $inputs

set_load $output_load $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Bit loop of each channel
# ----------------------------------------------------------------------------

# The loop's ports count from the clk edge at the channel's comparator clock
# gate, where the gate budget starts. That gate sits one clock buffer behind
# the tree leaves of the bit gates.
foreach channel {1 2} {
    set reference [list -clock clk -reference_pin [get_pins channel$channel.comparator_gate/CLK]]
    set decisions [get_ports "decision${channel}_pb decision${channel}_nb"]
    set comp_clk  [get_ports comp_clk$channel]

    # the comparator's output inverters are about an inv_1
    set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $decisions
    set_load $comp_clk_load $comp_clk
    foreach {bit load} $dac_loads {
        set_load $load [get_ports "dac${channel}_p[$bit] dac${channel}_n[$bit]"]
    }
    set dacs [get_ports "dac${channel}_p[*] dac${channel}_n[*]"]

    # Only the rising comparator clock starts a comparison.
    set_output_delay -rise -max [expr {$clk_period - $gate_budget}] {*}$reference $comp_clk

    # A decision pulls one input low, and the reset, which starts as the
    # comparator clock falls, returns both inputs high. Each is given from the
    # clk edge after it, because a data check pairs its data with an enable
    # edge of the same clk edge. The fall closes the set gate of the decision,
    # and the next rise opens the set gate that follows the reset.
    set_input_delay -fall -max [expr {$gate_budget + $decision_budget - $clk_period / 2}] -clock_fall \
        {*}$reference $decisions
    set_input_delay -rise -max [expr {$reset_max - $clk_period / 2}] -add_delay {*}$reference $decisions

    # A decision sets its DAC bit, which must leave within the latch budget.
    # The DAC's 2.0 ns of settling and the loop's 0.5 ns of reserve follow.
    set_output_delay -rise -max [expr {$clk_period - $gate_budget - $decision_budget - $latch_budget}] \
        {*}$reference $dacs

    # The clear must bring every DAC port down a DAC settling time before the
    # sampling clock rises, so that the plates are back on vref while the
    # switch is open.
    set_output_delay -fall -max $dac_budget -clock sample -add_delay $dacs
}

# ----------------------------------------------------------------------------
# Bit storage
# ----------------------------------------------------------------------------

# Each bit is a set-reset latch of three NAND gates, a combinational loop to
# the timer. Its feedback arc, from the bit into the hold gate, is cut here so
# that the timer cuts no other arc for it. The set path then runs from the
# decision through the set and drive gates, and the clear path through the
# hold and drive gates.
set_disable_timing -from A -to Y [get_cells *hold_gate]

# The third input of a hold gate, the other side's set, only releases a bit
# that a glitch of the losing decision set in the same comparison, and a
# bit that no glitch set stays low through it. It never starts a set.
set_false_path -through [get_pins *hold_gate/C]

# The clear's return, the rise on a hold gate's B pin, never moves a bit.
# The clear's fall into the code flip-flops is a hold race on the edge that
# takes the code and stays checked. rst_n resets the flip-flops directly and
# its clear of the DAC is not timed.
set_false_path -rise_through [get_pins *hold_gate/B]
set_false_path -from [get_ports rst_n] -through [get_pins *hold_gate/B]

# A DAC port falls on the clear alone. A set ends through its set gate, on
# the decision's return or the enable's fall, and the hold gate already holds
# the bit by then.
set_false_path -through [get_pins *set_gate/Y] -to [get_clocks sample]

# A set gate opens only after the comparator's reset has returned the last
# decision high, and a decision must reach it early enough that the bit has
# latched before the enable falls.
foreach gate [get_cells *set_gate] {
    set higher [get_pins [get_full_name $gate]/A]
    set enable [get_pins [get_full_name $gate]/B]
    set_data_check -rise_from $enable -fall_to $higher -setup 0
    set_data_check -fall_from $enable -rise_to $higher -setup $set_time
}

# ----------------------------------------------------------------------------
# Sampling clocks, reset and ordinary ports
# ----------------------------------------------------------------------------

# Given from the clk falling edge before them, so that the falling-edge
# flip-flops capture them on the next falling edge and not on the one before.
set after_fall [expr {$sample_time - $clk_period / 2}]
set_input_delay -max [expr {$after_fall + $sample_skew}] -clock clk -clock_fall $placed
set_input_delay -min [expr {$after_fall - $sample_skew}] -clock clk -clock_fall $placed

set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk $outputs
