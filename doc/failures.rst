.. ============================================================================
.. failures.rst   Design failures met while building Almtic
.. ============================================================================

==========================
Almtic design failure log
==========================

Each entry gives what failed, its cause and the fix. Figures name the run
that showed them.

1 Logic co-simulation
=====================

1.1 Logic outputs never reached the circuit
-------------------------------------------

The first co-simulation wrapper had one 60-bit output vector. Icarus switched
the comparator clock and the DAC controls, but ngspice saw every output stay
low, and a 300 ns run stalled. Changes on a d_cosim output port wider than 32
bits are not passed to ngspice. The wrapper now has one 30-bit output port a
channel, and a bench of the logic alone returns code 1023 on channel 1 and
code 0 on channel 2 with their comparator inputs tied high and low.

1.2 Every logic output came 1 ns late
-------------------------------------

d_cosim defaults to a 1 ns output delay, so the DAC controls and the
comparator clock left 1 ns after the clock edge, a third of the DAC settling
half cycle. The model now sets a 50 ps delay, and the clock receiver adds
0.31 ns, so the outputs leave 0.36 ns after the clk pin, as a DAC switch of
the synthesised logic does at tt (power bench).

1.3 The Icarus co-simulation cannot follow a rejected time step
---------------------------------------------------------------

In the whole converter, ngspice rejects an analog step after it has passed
a clock edge to Icarus, and the d_cosim shim then reports "time reversal"
(nine times in the first 60 ns of the full bench at tt). Icarus cannot step
back, so those edges reach the logic up to 60 ps late, and every such run
counts as failed. The converter benches therefore run the same RTL,
synthesised by Yosys to generic gates (flow/synth_gates.tcl), as XSPICE
digital primitives, whose state ngspice rolls back with the analog step. The
d_cosim wrapper stays for runs of the logic alone.

1.4 An XSPICE gate dropped a pulse
----------------------------------

With the Liberty delays of each corner in the gate netlist, the first tt run
of the whole converter showed the cycle count jumping from 6 to 15. A gate
with unequal rise and fall delays does not post an input change that puts
its output back, so an earlier pending edge still landed. Every gate,
flip-flop and latch now takes its slower edge for both edges.

1.5 Latches from the RTL closed late
------------------------------------

The first bit latches were written as always_latch. Yosys read_verilog warns
that a latch was inferred, and read_slang maps it without a warning but puts
the clear into the enable through a nand2b (0.17 ns at tt, 0.33 ns at ss),
so the latch closed after the comparator clock fell. The sky130_fd_sc_hd
dlrtp_1 cells were then placed in the RTL, each with its own clock gate on
GATE and the clear on RESET_B. They have since given way to set-reset stores
of NAND gates (11.3).

2 Simulation time
=================

2.1 The whole converter ran at 1 s of CPU a nanosecond
------------------------------------------------------

The first full bench took 62 s for its first 60 ns, which would have been an
hour for the 3.36 us record. The transient step was capped at 20 ps by the
print step, and the relative tolerance was 1e-4. A 0.5 ns print step, the
default 1e-3 tolerance (0.5 mV, a quarter LSB of the residue), KLU and device
bypass brought the same 60 ns to 19 s. A larger truncation-error factor
(trtol = 10) and a 2 ns step cap then gave no fewer time points on a 300 ns
slice, and with the tap tree of 5.6 the whole record still takes 15 to 18
CPU-minutes at tt, over its 12-minute budget.

2.2 The XSPICE logic cut the truncation tolerance of the whole circuit
-----------------------------------------------------------------------

With any XSPICE device in a deck, ngspice lowers trtol from 7 to 1 for every
device, and says so in the log ("Reducing trtol to 1 for xspice 'A'
devices"). That is why the trtol of 2.1 changed nothing. ``set xtrtol=7`` in
the control block of the full and gain benches keeps the analog default. A
600 ns slice of the full bench at tt went from 12745 to 6637 time points and
from 163 to 97 CPU-seconds, and the whole run from 14.4 to 9.4 CPU-minutes.
Against the run at trtol 1, 8 of the 64 codes moved by 1 LSB and the SNDR
from 56.05 to 56.51 dB. The earlier run at reltol 1e-4 and chgtol 1e-16
moved 5 codes by 1 LSB from the same trtol 1 run, so this change is within
the scatter that the record already had. The gain bench takes 0.99
CPU-minutes a sample at tt (nominal run).

2.3 The power bench averaged twice as long as it needed
-------------------------------------------------------

The power bench averaged over four conversions a channel, 540 ns of
transient with the logic as transistors, in 16.5 CPU-minutes. In the same run
the first two conversions gave 0.7427 mW and all four 0.7421 mW, because
every conversion switches the same number of DAC bits and clocks the same
flip-flops. The bench now stops at 340 ns.

3 DAC
=====

3.1 Weak reference switches let every step overshoot
----------------------------------------------------

The first full bench at tt gave an SNDR of 18.7 dB, with codes stuck at 767
and 256 over half the input range. The first DAC step moved the top plate by
0.86 V where 0.59 V was due, and the plate then crept back by 45 mV over
1.5 ns. The bottom plates that stay at vref were held by minimum PMOS
switches, with only 1.2 V of gate drive from vref, so each step pulled them
down with the top plate, and they recovered with a time constant of several
nanoseconds. The PMOS switches now scale with their capacitors, 16 um for the
MSB down to 0.42 um. A 0.6 V MSB step on the DAC alone settles within 0.05 mV
2 ns after the switch turns (transient of cdac.spice at tt).

3.2 Flip-flops in the gate netlist added 1 ns
---------------------------------------------

XSPICE flip-flops and latches add their rise and fall delays, 1 ns by default,
to the clock delay. The DAC switched 1.38 ns after the clock fell and had
1.7 ns left to settle. Both delays are now 20 ps, and the gate delays are set
so that the DAC switches 0.36 ns and the comparator clock rises 0.11 ns after
the clk pin, as in the synthesised logic at tt (power bench).

4 Comparator
============

4.1 Input pair starved at 0.65 V
--------------------------------

With L = 1 um the PMOS threshold is near 1.0 V, so at a 0.65 V common mode
the pair carried about 8 uA and could not decide 1.1 mV in 3.1 ns. The pair
is now L = 0.15 um and W = 60 um, which keeps the 9 um2 matching area at a
0.6 V threshold.

4.2 Latch devices set the offset
--------------------------------

The first cut had 4.1 mV of offset sigma over 30 samples, because the small
latch PMOS reached the input at 0.3 of their own offset. After the input
pair was shortened, the latch PMOS turned on only once the pair had left
saturation and reached the input at 1.5 times, and at a 0.03 V common mode
body effect did the same (4.65 mV). Low-threshold latch PMOS (W = 24 um,
L = 0.35 um) and a narrower tail bring this to 0.25 times, and the sigma to
2.77 mV over 30 samples at 0.03 V (comp bench, tt, schematic mismatch).

4.3 Too slow at ss_cold
-----------------------

With a 2 um tail a 1.1 mV decision at 0.65 V took 3.0 to 3.2 ns at ss_cold.
A 4 um tail gives 2.2 ns with the offset sigma still 2.57 mV.

4.4 Wrong first decision after start-up
---------------------------------------

A NOR SR latch loaded the two StrongARM outputs differently in its two
states, and the first decision at 0.03 V after an unsettled start was wrong.
The cause was not proven. Inverters now buffer both outputs into a NAND SR
latch, and every cycle since has decided correctly.

5 Trim DAC and Vctrl buffer
===========================

5.1 Amplifier offset of 10 mV
-----------------------------

A five-transistor error amplifier had to hold its output 0.55 V from its
mirror node with a gain near 50. A second stage, whose input sits at the
mirror voltage, brings the offset below 0.1 mV.

5.2 Follower loop unstable on 11 pF
-----------------------------------

The flipped voltage follower's inner node had too high an impedance to drive
the 11 pF decoupling. A 43 kOhm resistor with a small capacitor from that node
to ground loads the inner loop above about 15 MHz.

5.3 Recharge tail at the sampling instant
-----------------------------------------

With 0.3 pF on the inner node an overshoot with a 20 ns time constant was
still +0.46 mV at the sampling instant. 0.21 pF lets Vctrl flatten before it.
The bench also needed a 1 ns step limit, because 30 to 60 ns steps moved this
reading by up to 0.35 mV.

5.4 Second rest state of the bias at ss_cold
--------------------------------------------

At ss_cold the start-up device joined the two bias nodes at 0.56 V with 85 nA
of bias current, and Vctrl crept down at 66 mV/us. The start-up device now
pulls the PMOS bias node to ground, and the device that turns it off is four
times the core width.

5.5 A resistor size outside the model bins at ss
------------------------------------------------

A W = 0.42 um, L = 20 um PMOS falls in a bin with a negative pclm at ss, which
plain ngspice rejects. The start-up pull-up is W = 0.6 um.

5.6 The tap tree set the run time of the whole converter
--------------------------------------------------------

With the full bench at about 20 CPU-minutes for 3.36 us, a 300 ns slice was
timed with parts of the trim path replaced: without the tap tree it took 36 s
instead of 99 s, because its 288 transistors were more than half of all the
transistors in the circuit, each evaluated at every time step although they
never switch. The taps sit at 0.68 to 0.83 of vdda, where a PMOS with its gate
at vssa conducts well, so the tree is now PMOS only, 150 transistors, and the
same slice takes 56 s.

5.7 The follower loop could not be read at node x
--------------------------------------------------

The inner loop of the buffer (x through M2 and M1 back to x) had no margin
figure. A 2 kOhm gate resistor RG now sits between x and M2, and the fvf
bench breaks the loop across it as it does the outer loop across RS. Three
faults were met on the way. A voltage injection alone is wrong at x, whose
impedance is as high as the gate's, so a current injection into x follows
and the post script combines both ratios. The resistance parameter of the
kit's poly resistor is the one at its nominal temperature, which at 85 C
turned the low-frequency ratio negative. RG is now measured in the circuit
from a DC current through it. With the outer loop closed, the outer
amplifier sets the DC of x, so the follower loop is read with g1 held by 1 F
in those AC runs alone. The first, wrong readings of 42 to 44 degrees at tt
led to two trials that were reverted: an 11 to 16.5 pF decoupling capacitor,
which lowered the margin, and a 0.21 to 0.4 pF CX, which raised it but left
1.1 mV of recharge error at the sampling instant. With the capacitors as
before, the follower loop reads 60.7 to 68.4 degrees at tt, ss_cold and
ff_hot (sign-off run, fvf bench, extracted sampler as load).

6 Bootstrapped switch and trim bench
====================================

6.1 Gate ramp first too fast, then too slow
-------------------------------------------

The first discharge mirror pulled the gate down at 3.4 V/ns, which gave a
trim span near 160 ps at the smallest usable mirror step. Too small a mirror
then stretched the span to 389 ps. A mirror of 18 on a 4.3 uA reference set by
a 240 kOhm res_high_po, with a larger discharge device, gives 2.0 V/ns at the
threshold crossing and a mean step of 2.83 ps at tt.

6.2 Switch resistance too high
------------------------------

With W = 40 um the switch had 46 to 60 Ohm, about 30% RC share of the
sensitivity at code 0 against 25%. W = 60 um gives 42 Ohm at code 0 and an RC
share of 0.143 there (trim bench, tt, 27 C).

6.3 Channel 2 held the history of its hold phase
------------------------------------------------

With both channels sampling in one run, channel 2 held 0.6 mV (about 2 ps)
more than channel 1, from the ramp that its input switch saw while it was
open. Each channel now samples alone, from an operating point with a flat
input through the hold phase, so both see the same history.

6.4 Held value not proportional to the ramp
-------------------------------------------

With the first DAC drivers the bottom plates lagged the top plate, and the
held value reached only about 0.27 of the ramp slope. The bench now converts
held voltage to time through a calibration of channel 1 at nine known ramp
delays, and the DAC drivers were resized (3.1).

6.5 Floating top plates and the operating point
-----------------------------------------------

The floating top plates forced gmin stepping in every operating point. A
1 TOhm bleed to 0.6 V on each plate gives them a level with a 1.4 s time
constant, which a 100 ns run cannot see. The comparator latches alternated
their state between runs, and are now set by initial conditions.

6.6 Step scatter from the time steps and the operating point
-------------------------------------------------------------

The steps scattered by about 0.4 ps from code to code. There were two
causes: adaptive time steps that differed from run to run (about 47 rejected
steps a run), and the operating-point tolerance on Vctrl2, which at reltol
1e-4 was off by up to 0.1 mV (0.05 ps). These were tried on 9-run subsets:

- the old 25 ps grid: 4.9 s a run, 0.13 ps error;
- reltol 1e-5 and chgtol 1e-16: 18.6 s a run, smooth;
- chgtol 1e-16 alone: 8.5 s a run, 0.055 ps;
- reltol 3e-5 and chgtol 1e-15: 8.9 s a run, 0.036 ps;
- a 5 ps grid with truncation control on: 10.2 s a run, 0.35 ps;
- truncation control off (trtol 1e6) with a fixed grid of corners: 3.0 s a
  run, within 0.013 ps of a grid twice as fine.

The bench now runs with trtol 1e6, reltol 1e-5 and a fixed grid (100 ps over
1 to 2 ns, 1 ns to 5 ns, 25 to 50 ps around the edge). At tt its steps are
2.663 to 2.815 ps. A rerun with reltol 1e-5, chgtol 1e-16, truncation control
on, no grid and a 0.1 ns step cap agrees within 0.041 ps at every code (0.015
ps rms), and Ron within 0.1%. Without grid corners at the gate peak after the
clock edge, the largest Vgs read 6.6 mV low.

6.7 Every operating point needed gmin stepping
----------------------------------------------

Newton from a cold start did not find the error amplifiers of the Vctrl
buffers (about 1950 iterations), so every one of the 82 runs spent 1.9 s in
gmin stepping. KLU, more gmin steps, source stepping, noopiter, gminfactor,
rshunt, another gmin, itl1 up to 3000 and a 1 GOhm top-plate bleed did not
help, and a nodeset on Vctrl converges only if it is exact within a few uV.
The bench now solves one operating point per corner and temperature with gmin
stepping, copies the amplifier nodes into nodesets (as a coarse part and a
remainder, because alterparam keeps six digits) and reloads. At -40 C the
switch nodes also need nodesets. Calibration offsets went from 9 to 5, which
moved the steps by at most 0.0045 ps, and falling ramps from 5 codes to 2,
because the pedestal was exactly 0 at all five. The bench takes 3.29
CPU-minutes at tt (27 C, schematic sampler, one idle core).

6.8 Device bypass gave a false operating point
----------------------------------------------

With bypass on, gmin stepping at ff_hot and -40 C ended with vdda at 1.76 V
and Vctrl at 0.82 V, and the seeded points failed. Bypass is off in the trim
and trim DAC benches.

7 Sign-off run
==============

7.1 A trim run timed out under full load
----------------------------------------

In the first whole sign-off run the trim bench at ff_hot and -40 C was
stopped at its 20-minute limit with two lines of its record left to write.
With all eight cores busy each trim run took 13 to 20 minutes of wall time,
against 12.7 CPU-minutes alone. The time-outs of the long benches are now
60 minutes, and the trim bench stays over its 3 CPU-minute plan budget.

7.2 DAC mismatch sixteen times too large in simulation
------------------------------------------------------

The first mismatch run of the gain bench gave up to 0.22% of channel gain
mismatch over 30 samples, with each channel's gain spread by about 0.07%. The
DAC array capacitors were written with the kit symbol, which passes the
multiplier as m and MF but not as mult, and the kit model scales the
capacitor mismatch by mult alone. Each binary capacitor therefore drew the
relative error of a single 1 x 1 um unit, sixteen times the right figure for
the 256-unit MSB. A project symbol, xschem/cap_mim_array.sym, passes mult as
well, and the capacitance of each array element is unchanged (677.1 fF for
the MSB at tt).

8 Conversion accuracy
=====================

8.1 DAC steps that depend on the top-plate voltage
--------------------------------------------------

At tt the converter had about 0.36 LSB rms of error beyond quantisation,
against 0.2 LSB in the SNDR budget. The full bench at tt (64 samples, schematic,
56.51 dB) was taken apart from its saved top-plate waveforms. Against the
held top-plate value the codes err by 0.46 LSB rms, of which quantisation is
0.29 LSB and a cubic bow only 0.12 LSB. The MSB step grows by 2.5 LSB/V of the
switching plate's voltage (0.60 to 1.08 V) and the bit-7 step by 3.1 LSB/V,
with 0.08 LSB left after a fit. A SAR model with only these two slopes
gives 55.1 to 56.5 dB over three input phases, where an ideal one gives 60.3
to 62.5 dB, and the same figure at 0.94 and 9.69 MHz. This is the spread
static error of the record.

A one-channel bench that switches the MSB from six DC inputs (plate 0.63 to
1.12 V) found the MSB step rising by 0.90 LSB over that span. With the
comparator held in reset it rose by 0.42 LSB, with the comparator replaced by
a linear 80 fF by 0.66 LSB, and with the drain junction of the sampling
switch removed by 0.64 LSB. The small-signal top-plate capacitance (comparator
in reset) falls from 1463.2 fF at 0.02 V to 1456.5 fF at 1.12 V. So about
half of the effect comes from the comparator input pair, whose gate charge
after a comparison depends on the plate voltage, a quarter from the switch
junction and the rest from the overlap capacitances. A p+/nwell diode to vdda
as a complementary junction (20 um2) flattened the upper end but not the
steep part near 0 V.

The comparator's part comes from its tail node, which floats in reset and
settles through the input pair at a level set by the last decision and the
plate voltage. A reset device that tied the tail to ground while the clock
was low cut the MSB step's rise to 0.39 LSB, clocked or not, and with an 8 um
tail switch a 1.1 mV decision at 0.65 V, ss and -40 C took 1.74 ns instead
of 2.05 ns. In the whole converter, with the bit latches of 1.5, the step
slopes fell to 0.9 to 1.2 LSB/V, but 32 to 65 decisions of the 64-sample
record went against inputs of up to 2.9 LSB, and the SNDR fell to 51.5 dB at
tt, 53.0 dB at ss_cold and 51.6 dB at ff_hot. The change was withdrawn. The
item stays open: the SNDR at tt is 56.9 dB on the extracted sampler (sign-off
run) against its 55 dB limit, and the 58 dB aim is not reached.

Other sources were measured and are small. The sampling network alone, read
10 ns after each edge at 9.69 MHz through 50 Ohm, gives 76.1 dB with its third
harmonic at -76.4 dBc (76.6 dB from a 1 Ohm source). Tying the switch body to
its input made it worse (67.0 dB). The comparator's systematic offset is
below 0.01 mV at common modes of 0.03, 0.3 and 0.6 V. Vref at the comparator
clock edges has 0.21 mV rms, under 0.05 LSB. 12 of about 580 decisions went
against the input sign, all but one within 0.25 LSB of the threshold, where a
wrong decision costs no more than quantisation.

9 Sampler layout
================

9.1 Device generator quirks
---------------------------

Magic's transistor generator takes its width per finger, so the first test
drew 2 x 8 um for W = 8 um, nf = 2. The script now passes W/nf. Below
L = 0.26 um with more than one finger (MS, MIN, MTOP) the generator puts the
gate contacts alternately on top and bottom, whatever its contact options
say, so a metal1 loop joins them. The first bootsw also failed Magic's DRC
on metal3 area at the capacitor via stack (now a 0.6 um pad) and on metal1
area from an off-by-one in the finger positions.

9.2 Input-to-output coupling in hold
------------------------------------

The first extraction had 29 fF from vin to vout of each switch, through long
drops across the routing channel. With the vin and vout tracks just under the
row it was 14.9 fF, of which 9.2 fF belongs to the generator's 12-finger
switch itself (measured on a bare device). That is 1.1% of the 1.38 pF top
plate, which the schematic did not have, and the input keeps moving through
the conversion. The full bench at tt on that extraction gave 47.5 dB. On the
schematic, 14.9 fF from each input to its own top plates gave 44.9 dB, and
the same capacitance added from the other input gave 57.1 dB. Each bootsw
now holds MD, a copy of the switch held off, from the other input (vinx) to
vout, and its vinx track runs between the vin and vout tracks. The extraction
now has 14.5 fF from each top plate's own input and 13.0 fF from the other.

9.3 Clock-to-clock coupling
---------------------------

ck1 and ck2 on adjacent buses coupled by 62 fF. Each clock now runs between
vdda and vssa, and they extract to 103.9 and 103.8 fF.

9.4 The drawn gate net widened the trim step
--------------------------------------------

On the first extraction the trim bench at tt gave a mean step of 3.71 ps
instead of 2.72 ps on the schematic, and 4.28 ps at 85 C against the 4 ps
limit. The gate net g carries 20 fF of wiring against the 5 fF estimate, and
near the threshold the switch's own gate capacitance is mostly overlap, so
the turn-off ramp slowed by about a third. With the mirror at 24 times the
reference instead of 18, the largest step was 3.46 ps (ss_cold, 85 C) but
the span at ff_hot and -40 C only -58.4 to +59.5 ps (trim bench, extracted).
The mirror is now 22 times the reference, which scales both by 1.09.

10 Model, trim search and logic bench
=====================================

10.1 The trim bench's time grid misread a late clock
----------------------------------------------------

The first residual runs of the model bench gave +10.9 and -10.2 ps at tt
where the model left -1.0 and +0.2 ps. At code 32 a ck2 50 ps late read as
65.2 ps late. The fixed time grid of the trim fixture is laid around the
nominal sampling edge, and a clock moved by two grid steps is integrated on
other steps. With adaptive steps the same run read 50.3 ps. The grid now moves
with the sampling clock of each residual run (grid_shift), which reads 49.8
and -50.2 ps. Code changes and the calibration ramps keep the clock where the
grid expects it, so the trim curve was not affected.

10.2 The model ran at half speed
--------------------------------

A function call for the cycle count on every clk edge made the model take
2.36 s of CPU for 16384 words in Icarus. With the counts written out in the
clocked block it takes 1.24 s.

10.3 Reset never happened
-------------------------

A reset net declared with the value 0 gives Icarus no falling edge, so every
flip-flop of the model and of the logic stayed unknown. The benches now drive
rst_n low from an unknown start.

10.4 Trim code written during reset
-----------------------------------

With rst_n starting high and falling at 1 ns, the search started at time 0,
wrote its first code during reset, and the refusal cases found the register
at 32 instead of the starting code. rst_n is now unknown until it falls. The
routine also read the register on the loading edge, before the register had
taken the code, and now waits half a clk period.

10.5 The zero-skew case repeated one block
------------------------------------------

Start phases in steps of 1/16 of a tone cycle shift a coherent record by
whole sample pairs, so all 16 blocks gave the same F. Each step now adds a
fraction of the finest step. Without the model's thermal noise the coherent
quantisation alone biases F by up to 1.1 ps at some phases, so the case runs
with noise.

10.6 Icarus limits
------------------

Icarus 13 rejected or ran wrongly associative arrays keyed by string, string
methods in chains, case on a string (it ran the first item), arrays of
queues and force on a variable driven through a port. $isunknown on the
78-bit concatenation of the logic's outputs returned true with every bit
known, and the logic bench reads the reduction XOR instead.

10.7 Counts of the first conversion
-----------------------------------

The logic bench counted eleven comparisons in the first conversion, taking
the comparator clock's rise from unknown at time 0 as one. The counts now
start when reset is released. A reset between a valid strobe and its stream
word drops that word, in the model as in the logic.

10.8 The gain bench ran past its budget
---------------------------------------

The gain bench took 1.27 CPU-minutes a sample against 1.0 after the sampler
was drawn, and 1.38 with the trim register and stream in the logic. Its
channel 1 took level a in its second conversion after a warm-up. It now
takes it in its first, channel 2 takes level b in its second, and the input
steps at 149 ns, after channel 2's last decision and inside a channel 1
conversion that is not read. The run ends at 305 ns instead of 360 ns and
takes 0.83 CPU-minutes at tt. The nominal sample reads a mismatch of 0.0103%
where the longer run read 0.0040% on the same netlists (gain bench, tt,
extracted sampler, no mismatch), so the shorter run adds about 0.006% of
method error against the 0.15% limit.

10.9 Random skew at code 32
---------------------------

Over 30 mismatch seeds at tt (make skew32, extracted sampler, schematic
mismatch) channel 2 samples -22.9 to +30.0 ps from channel 1 at code 32,
10.9 ps sigma, against the plan's 3 sigma of 10 ps. Over the same seeds of
the trim DAC's DC bench Vctrl2 - Vctrl1 at code 32 has 3.6 mV sigma, which at
about 0.7 ps/mV explains 2.5 ps. The rest comes from the switches and has
not been taken apart by run. The likely share is the gate's current-limited
discharge, whose ramp sets the turn-off instant, so a current difference
between the channels moves it in proportion. The random skew is not fixed
yet, and a part with more than 10 ps of it cannot trim a 50 ps bench skew of
the wrong sign to within 6 ps.

11 Logic flow and bit stores
============================

11.1 Flow set-up traps
----------------------

report_worst_slack takes no corner in this OpenROAD (STA-0562), so the
slacks are read from report_checks of each scene. The clock tree builder put
two levels of clkbuf_16 behind every clock gate, about 0.55 ns at ss on each
enable, and those nets are now left out of the tree. Timing repair after the
tree crashed with ODB-0445 until the tree was built without routing rules,
and it rebuffered the clk tree, moving the bit gates 0.4 ns off the
comparator gate (-0.22 ns hold at the slow corner). Clock nets driven by the
clk port or a clock buffer are now kept as they are after the tree. Marking
every net of clock type kept the DAC nets too and stopped the antenna repair
(ODB-0373). The repair on global-routing parasitics spent about 3 CPU-minutes
on paths it could not fix and is off.

11.2 Constraints that paired the wrong edges
--------------------------------------------

rst_n, placed 4.7 ns after a rising clk edge, was timed against the
falling-edge flip-flop at 3.125 ns (-1.05 ns recovery), because STA pairs
edges by the launch edge. Its delay is now given from the falling edge. The
sign-off's mean-arrival reference first fell on a bit gate's pin, so the
decisions were timed 0.5 ns late, and the bit loop is now counted from the
comparator gate's clock pin. The data checks of the set gates paired a
decision given from the rising edge with the previous enable fall
(-6.3 ns), and the decision delays are now given from the following edge.

11.3 The bit latch did not fit its 1.2 ns
-----------------------------------------

At the slow Liberty corner with the 5% derate the decision reached the MSB
DAC port in 1.348 ns with dlrtp_4 latches (-0.148 ns setup) and 1.5 ns with
the resizer alone (-0.295 ns), because every kit latch needs at least
0.95 ns from D to Q there. Each bit is now held by three NAND2 gates: a set
gate opened by the bit's enable, and a cross-coupled pair cleared on the
falling edge of cycle 12. The decision reaches the DAC port through an
inverter and two NAND gates in 0.79 ns (+0.30 ns at ss_n40C_1v60, flow),
and the bit holds when the comparator resets, which removes the latch's
hold race. The full bench gave 57.57 dB at tt and 57.47 dB at ss_cold with
the routed delays, against 56.97 and 56.0 dB with the latches and Liberty
delays.

11.4 Troubles of the set-reset store in the flow
------------------------------------------------

With the loop arc of the store cut, the clear's release showed as a DAC rise
from rst_n (-3.8 ns) and the clear as a path into the code flip-flops
(-0.48 ns), and both are false paths. The tree builder followed the clock
through the NAND gates onto the DAC ports and its latency balancer crashed
(signal 11) in the loops, so those nets are left out and the tree is built
without insertion delay. Global placement removed the 20 enable delay
buffers until they were marked dont_touch. The set must last until the held
side has fallen, and without those buffers a decision at the end of its
2.2 ns had -0.06 ns before its enable fell. The comparator gate sat on a
13-sink leaf with a 0.13 ns edge and missed its 0.35 ns by 2 ps, and now has
a clock buffer of its own.

11.5 The cycle-12 clear is late at the slow corner
--------------------------------------------------

On the routed design at ss_n40C_1v60 the clear reaches the DAC ports 2.43 to
2.55 ns after the falling edge of cycle 12, so 0.85 to 0.98 ns after the
sampling clock rises and the switch closes (0.73 to 0.87 ns at ss_100C_1v60).
At tt it arrives 0.3 ns before, and at ff 0.7 ns before. The time goes into
the clock tree (0.7 ns), the falling-edge flip-flop (0.86 ns), the clear
buffer (0.44 ns) and the store (0.47 ns). Every SNDR row is met with the
routed delays, but at the slow corner the bottom plates return through the
closed switch for the first nanosecond of track, and this is not fixed.

11.6 A store kept a glitch of the losing decision
-------------------------------------------------

With the set-reset stores the 30-seed gain run of the sign-off gave three
samples over the 0.15% limit (0.22%, 0.27% and 99.8%, gain bench, tt,
extracted sampler, schematic mismatch), where the D latches had given
0.047% at worst. In two of them one conversion read 2 LSB off in its fine
code: a decision near metastability pulled both comparator outputs low for a
moment, both stores of bit 1 set, and the code held a weight that the DAC
did not. A latch follows its input to the end and had passed such a glitch
by. Each side's set gate now takes the other side's held bit as a third
input, so a bit moves one side at most and the code always matches the DAC.
The same 30 seeds then left one sample over the limit (below).

11.7 The first conversion after a metastable operating point
------------------------------------------------------------

In the third sample dynamic gmin stepping failed, true gmin stepping ended
with a comparator's output latch between its states, and the first
conversion of channel 1 read 513 instead of 947 (99.8% mismatch). The
converter fixture now sets nodesets on both comparators' output latches, and
that sample converges by dynamic gmin stepping and reads 0.001%.

11.8 The blocking input cost the SNDR row at ff_hot
---------------------------------------------------

With each store blocked by the other side's bit and the nodesets in place,
the 30-seed gain run passed (0.113% at worst), but the sign-off's full bench
gave 50.71 dB at ff_hot against 52 dB (56.62 dB at tt, 56.05 dB at ss_cold).
Two of its 64 samples came out 4.2 and 5.5 LSB high: a bit-2 decision was
taken by the losing output, which crossed first, and the blocking input then
kept the winner out. At ff_hot the enable delay is only 0.3 ns, so the set
gate opens while the comparator outputs still fall together. Without the
blocking input both sides of such a bit set, which the gain runs showed as
2 LSB errors. The store must not take a decision before the comparator has
resolved it, for example by opening its set gate later at the fast corner or
by taking the decision from a signal that only moves once it is resolved.
The fix is in 11.9.

11.9 A set that clears the other side
-------------------------------------

The third form of the store keeps the three NAND gates but moves the
blocking input: the set gate is a two-input NAND of the decision and the
enable, and the hold gate takes the other side's set as a third input. A set
then clears the other side's store, and a set overrides a clear, so each
side follows its decision to the end of its enable, as a latch would. A
glitch of the losing output sets both stores for a moment; the winner's set
clears the loser once the loser's decision has returned high. Bit 0, which
moves no capacitor, has a lone set gate on its n side for this.

The RTL bench tb_sar_ctrl gained comparisons near metastability (one in
eight: the losing output falls up to 0.3 ns before the winner and returns
0.2 ns after it). The stores of 11.8 failed 741 of its 1024 codes; these
fail none. Routed at the slow corner the set-up slack is +0.006 ns (the
two-input set gate is faster), and the SDC cuts the paths through the hold
gates' third input, which only release a bit that a glitch set. With the
routed delays, the full bench at the three corners gave 57.99 dB at tt,
57.08 dB at ss_cold and 55.36 dB at ff_hot (signoff sim, extracted
sampler), and the 30-seed gain run 0.029% at worst. A comparator still
undecided when its enable falls leaves both sides set, as the latches of
11.3 would; no run has shown it.

11.10 The CI run over its CPU budget
------------------------------------

The CI run of the release with the blocking input took 200 CPU-minutes on an
idle eight-core machine, against 180. Two causes were found. The model
bench's sweep ran the trim bench's three Ron runs, 72 ns each, which it does
not read: they are now behind a parameter that the model bench turns off,
and the sweep took 159 s instead of 264 s at tt. And with eight simulations
at once each run took more CPU time than alone (a trim point 3.5
CPU-minutes alone and 4.7 in that run); sign-off now runs four at once. The
next CI run took 149.0 CPU-minutes and 49.2 minutes of wall time.

Still open: at ff_hot and -40 C every operating point of the trim bench
falls back to dynamic gmin stepping (76 of them, 7.4 minutes for the point
against 2.9 to 3.6 at the others). Raising itl1 to 400 or 1000, gmin to
1e-11, adding rshunt of 1e12 Ohm, noopiter, and top-plate nodesets at the
0.03 V of that point's solution each left the stepping in place.

12 Random skew, device stress and the trim routine
==================================================

12.1 The random skew came from one switch's own reference and clock buffer
---------------------------------------------------------------------------

Channel 2 against channel 1 at code 32 was 10.46 ps sigma over 30 seeds on
the extracted sampler (make skew_groups, group all, tt, schematic mismatch
elsewhere). The same 30 seeds were run with the mismatch of one device
group kept and every other device's mismatch divided out (its mult set to
1e12, so the draws keep their order). The groups are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Group
     - Sigma
     - Share of the variance
   * - discharge reference MREF, RB, mirror MCS, CVB
     - 8.89 ps
     - 0.72
   * - clock buffer MI1 to MI3
     - 7.06 ps
     - 0.46
   * - Vctrl buffers, string and tap mux
     - 2.09 ps
     - 0.04
   * - discharge enable MSW and cascode MCAS
     - 1.34 ps
     - 0.02
   * - sampling switch MS and its dummy MD
     - 1.11 ps
     - 0.01
   * - MGU and MTOP
     - 0.15 ps
     - 0.00
   * - MK
     - 0.01 ps
     - 0.00
   * - boost capacitor CB
     - 0.01 ps
     - 0.00

The shares add to 1.25 of the total variance, outside the 15% that was
aimed at. Over these 30 seeds the reference and clock groups, which are
independent, happen to correlate by -0.25, which takes 0.28 of the variance
off the total, about the whole excess. Seed by
seed the sum of the groups' shifts gives the total within 1.41 ps rms, 2%
of the variance, so no share is missing; a larger sample was not run. The reference
share is nearly three times the schematic estimate, because the extracted
258 um resistor is eight legs, each with its own head mismatch.

Fix: one DC reference for the four switches (dref, two units of the MCS
finger), so its error moves both channels alike; a clock chain of twice the
width, in which MGU and MK hang on ck and no longer load MI2; and Vctrl
buffer input pairs and loads of six times the area. On the redrawn sampler
(with the 10.5 um reference resistor, note 12.8) the same 30 seeds gave 1.37 ps for the reference group (now the four MCS
mirrors and dref), 1.75 ps for the clock buffer and 0.97 ps for the Vctrl
buffers; the enable and switch groups, whose devices are unchanged, were not
run again. With the other channel sampling 50 ns before each measured edge
(make skew_kick) the channel skew was 2.72 ps sigma.

12.2 A larger discharge mirror moved the instant to the clock edge
-------------------------------------------------------------------

A mirror of 48 x 2 um for each switch, four times the area of 22 x 1 um,
put a large drain capacitance on x2. When MSW closes, x1 shares its charge
with x2 and g drops by 0.75 V at once, so at mid-code the switch opened on
the clock edge itself (held value 0.23 V for a 0.6 V crossing, scratch run
of one bootsw at tt). The mirror stays at 22 x 1 um, drawn as four fingers
of the reference's unit.

12.3 A weak second clock stage raised the even-order shift
-----------------------------------------------------------

With the first stage four times wider and MI2 at the first release's width,
ckd fell slowly and gp rose late against the discharge, and the even-order
part of the sampling-instant shift at code 63 (0.1, 0.6 and 1.1 V inputs)
rose from 18.1 ps to 25 to 32 ps at tt. With MGU and MK on ck and MI2N twice
as wide it came to 15 to 21 ps. MTOP still conducts at the top of the input
range, where ct exceeds vdda plus its threshold, so the discharge pulls ct
with g there; the delay of the enable does not cure that, and the SNDR rows
cover it.

12.4 Device stress on the track start and in hold
-------------------------------------------------

On the first release's sampler the worst bootsw terminal voltage was
2.13 V at ff_hot (MGU drain-source on the track start; MK gate-source
2.08 V) and 2.07 V at tt (MTOP drain-source in hold), trim bench, extracted.
The 4 um gate of MZP coupled ckd into zb, and cb and gp dipped below vssa
while g charged from ct with cb floating. MZP is now a short device with RZ
in series, zb is held low by MZN on x1 so that MBOT keeps cb at 0 V until g
is up, MK is 0.42 x 0.5 um so that MTOP turns on slowly, and MBOT is four
times wider. The first redrawn sampler, with a 35 fF CZ and a 20 um RZ,
turned MBOT on late in hold, and at ff_hot and -40 C MPRE's gate-drain
reached 2.16 V while ct stayed high after g had fallen. With 10 fF and
10 um it is 1.991 V there and 1.948 V at ff_hot, 85 C (trim bench, signoff
sim). The sampler bench gives 1.963 V at ff_hot, set by the first clock
inverter's output overshooting vdda on the ck edge. Wider and stronger
first stages and a weaker MI2P left that between 1.963 and 1.971 V in
single-switch runs, so both stress rows stand in signoff/pending. A fourth
try doubled MI2N (4 um) to load ckb1 more: 1.957 V at ff_hot (sampler bench,
signoff sim, extracted), and then withdrawn. The overshoot is the ck edge
coupling through the gate-drain overlap of MI1 into ckb1 while MI1P still
holds it at vdda: about C_gd x dV/dt x R_on of MI1P, 1 fF x 19 V/ns x 3 kOhm
= 57 mV, which does not depend on MI1's width (C_gd grows as R_on falls) and
barely on ckb1's load while the edge is faster than R_on times that load.
MGU does the same to gp (MK drain-source 1.9498 V at ff_hot). Bringing both
under 50 mV needs some 50 fF on each node, or a slower ck edge at the
switch, and so a new clock delay in both channels; that is not done yet. In the
sign-off runs of the redrawn sampler MPRE's gate-drain at ff_hot and -40 C
read 2.023 V with the 9.5 um discharge reference and 2.032 V with the 9 um
one (12.8).

12.5 The Vctrl buffer's load mirror set its offset
--------------------------------------------------

Widening the input pair alone (5 x 10 um) left Vctrl2 - Vctrl1 at 2.82 mV
sigma (30 seeds at code 32, trim DAC alone, tt), because the 4 x 4 um lvt
load mirror set most of it. Both at six times the area gave 1.43 mV, but the
phase margin fell to 37.7 deg at ff_hot, from a pole of the larger mirror
near 4 MHz. A Miller capacitor of 35 x 35 um in place of 25 x 25 um brought
it back to 50.6 deg (fvf bench, schematic).

12.6 The trim routine's tone at bin 4088
----------------------------------------

Bin 4088 shares a factor of 8 with the 16384-sample block, so the codes
repeat every 2048 samples and the quantisation error does not average out.
The estimate noise rose to 0.69 ps rms a block against 0.48 ps at an odd
bin, and two routine cases (zero skew, sign at code 24) missed. A refusal
at exactly 8 beat cycles would also have refused a tone at bin 4088 about
half the time. The programmed tone is at bin 4087, 9 beat cycles from fs/4,
and every case passes. While the cases were written, the bench paired a
channel 2 sample with the channel 1 sample after it when the record started
on channel 2, which turned the beat count's sign and gave a false bias of
-67 ps; each channel's value is now found by its sampling time.

12.7 The constraints of the cycle-12 clear
------------------------------------------

The clear moved to the rising edge of cycle 12 (the edge that registers the
code), and the SDC holds every DAC fall 2.0 ns before the sampling clock
rises. A first output delay for the clear on the clk edge replaced the bit
loop's own output delay on the same ports, so every DAC rise lost its clock
latency and setup read -0.40 ns at slow. A false path through every set gate
then also removed the enable's fall from the routed-delay report. The clear
is now timed against a virtual sampling clock, which routed_delays.tcl
deletes before it reports. On the first release's routing that constraint
reads -3.13 ns, so a late clear shows.

12.8 The largest trim step at ss_cold, 85 C
-------------------------------------------

The first sign-off run of the redrawn sampler, with a 10.5 um reference
resistor, gave a largest step of 4.02 ps at ss_cold and 85 C against the
4 ps row, because the shared reference's current falls with the supply and
rises with the resistor corner. A 9.5 um resistor raises the discharge
current by about 8%: 3.68 ps there, and a span of -70.0 and +68.2 ps at
ff_hot, -40 C (signoff sim, trim, four points). That still missed the
plan's 3.6 ps target, and 9 um gives 3.50 ps at ss_cold, 85 C and a span of
-67.5 and +65.8 ps at ff_hot, -40 C (signoff sim, trim, those two points,
extracted sampler), which holds 50 ps plus 3 sigma of the 2.68 ps skew
(58.0 ps) on both sides.


12.9 The trim-buffer fault stopped the model bench
--------------------------------------------------

With the two trim buffer inputs exchanged (tests/faults/trim_buffer_inputs.patch),
channel 2's Vctrl no longer moves with the code, and the threshold taken
from the switch's Ron refused five Ron runs at one Vctrl: the model bench
exited with "Ron is not positive or Vctrl repeats", and a crash is no catch,
so the fault check failed in the sign-off run of the redrawn sampler. Where
Vctrl2 spans less than 1 mV over the five sampler codes, the model now
takes a flat instant at the transistors' mean shift, the routine sees no
response and keeps code 32, and the bench goes on to the residual runs, as
the plan asks, so the fault fails residual_plus50 (signoff sim model, tt, on
a patched copy).

12.10 The planted missing via lost its line
-------------------------------------------

The sampler's missing-via patch named the 10.5 um reference resistor, and
after the change to 9.5 um (12.8) it no longer applied: the fault check
reported the patch's failure as an error. The patch now names the line of
the 9 um resistor.

12.11 The sign-off run over its CPU and wall time
-------------------------------------------------

The sign-off run of the redrawn sampler took 86 minutes on CI. Sign-off
runs as many simulations at once as it is given cores, and after the benches
it splits those cores evenly over the planted faults, so with four cores the
nine trim points took three rounds and the model fault ran its three corners
one after another. Four changes, each checked against the run before it on
the same seeds: the skew bench calibrates channel 1 with two ramps 100 ps either side
of the residual runs' ramp instead of five and a falling one, 6 runs a seed
in place of 10 (0.1801 and 1.5605 ps on seeds 1 and 2 against 0.1800 and
1.5587 ps, 54 against 78 CPU-seconds a seed); the model bench takes its five
sampler points from its own 64-code sweep and runs only the five Ron runs
and the residual runs beside it (the same codes, residuals and image at tt,
agreement 0.12 against 0.16 ps, 592 against 742 CPU-seconds); the power
bench averages over one conversion of each channel, a whole period, instead
of two (0.860 mW against 0.851 mW, with the 9 um reference in the first and
the 9.5 um one in the second), which shortens its single run by a third;
and sign-off runs six simulations at once. A gain bench with a 0.5 ns step
limit in place of 0.25 ns was tried and dropped: one seed's mismatch moved from 0.041% to
0.022%; device bypass in the trim bench showed no saving in the first four
minutes of a point, where that run was stopped. Two CI runs of
this release in clean clones then took 64.5 and 56.3 minutes and 297.2 and
272.0 CPU-minutes (README section 2.1), still over the 30-minute aim and the 180 CPU-minutes:
the full bench's corners, the nine trim points and the 30 gain seeds each
take 50 to 60 CPU-minutes, and the tap mux's 150 static PMOS take about a
quarter of every run that holds the trim DAC.

12.12 The trim DAC in every bench's time
----------------------------------------

The trim DAC sits in every bench but the comparator's, and it was a third of
their time. A gain seed at tt took 74 CPU-seconds; with the tap mux replaced
by two resistors it took 55, and with the 420-unit string replaced by 65
plain resistors as well, 46 (timing probes only, not designs). The six-level
PMOS tree of 150 devices became a one-hot mux of 74: 64 column switches onto
8 row buses and 8 row switches onto Vctrl2's buffer, two switches in series
from any tap instead of six, and the trim register holds the code as one-hot
row and column lines, so a load changes each line once. Benches that drive
the trim DAC alone decode their six-bit code with behavioural sources
(bench/trimcode.spice). The trim DAC alone gives the same Vctrl within 0.1
mV (trimdc bench at the three corners, signoff sim), and the trim figures
at tt are unchanged, since the mux carries no DC current. The routed logic
gained 10 flops: setup slack at the slow corner 0.0138 ns, hold 0.715 ns,
fast corner 0.202 and 0.317 ns, no violations (make routed).

The string's top and bottom were also drawn as long segments of the unit's
width, 4 and 16, each as many units as it replaced at 27 C (the tap step
then moved by -1.4% at -40 C and +1.2% at 85 C, and the window centre by a
third of a code). With them a gain seed took 62 CPU-seconds with the tree
and 53 with the one-hot mux. They were withdrawn: with the long segments,
the converter's operating point failed in some mismatch samples (12.13),
and each of the five failing samples that were rerun with the unit string
reached its operating point by dynamic gmin stepping. The cause in the
segments was not found.

The same probes showed how much the machine's load costs: the tree's gain
seed took 74 CPU-seconds with five to eight simulations running, and 55
alone; with the one-hot mux it takes 42 alone. Sign-off now runs four
simulations at once instead of six. Two CI runs of this release in clean
clones then took 181.8 and 179.6 CPU-minutes and 57.0 and 58.9 minutes,
against 272.0 and 56.3 for the release before: at the 180 CPU-minute line,
and the same gain seed took 69 CPU-seconds alone later that day, so the
host's load alone moves the figure by more than the margin (README section
2.1). Every row kept its verdict. Against the release before, the SNDR reads 56.59, 56.05 and 57.21
dB at tt, ff_hot and ss_cold (56.95, 56.64, 58.26), the power 0.888 mW
(0.860; the routed logic's ten more flops), the random skew 2.56 ps sigma
(2.38; the seeds draw other values once the device list changes), and the
model's search at -50 ps and ss_cold takes code 48 in place of 49, leaving
-2.44 ps on the transistors (+0.62); the trim, stress and trim DAC figures
are unchanged.

12.13 The converter's operating point with the one-hot mux
----------------------------------------------------------

With the one-hot mux and the segmented string, 3 of 30 gain seeds at tt left
dynamic gmin stepping failed and true gmin stepping with the string near
vdda and the Vctrl buffers off their loop, which is not a solution; in seed
2 Vctrl1 was still 0.3 V off 300 ns later. Two of the three read 0.111% and
0.130% of gain mismatch, against at most 0.055% for the seeds whose
operating point converged. Nodesets on three taps, on Vctrl and on the
buffers' loop nodes (bench/converter.spice), as the trim benches already
steer their buffers, fixed those seeds but not others: 4 of the next 30
failed (0.148% and 0.140%), and with nodesets on every segment node as well,
2 (one at 0.235%, over the 0.15% row). The unit string with the one-hot mux
and the tap, Vctrl and buffer nodesets is the release's form: its 30 gain
seeds at tt all reached their operating point by dynamic gmin stepping, with
0.051% of gain mismatch at most (signoff sim, extracted sampler).

12.14 Round tone frequencies inside the trim window
---------------------------------------------------

The routine took a 4.9 MHz tone at -1 dBFS, which lies inside its window,
and reported ok with a code up to three steps off. 4.9 MHz is 49/200 of the
rate, so both channels' codes repeat every 200 samples, the quantisation
error is locked to the tone, and its share of F depends on the tone's phase
against the clock. The routine case round_4900khz (16 start phases over one
2 pi/200 step, bench skew +50 ps, tests/cases/model_linear.txt) left 7.000
ps at code 13 and 8.000 ps at code 18 where the zero lies between codes 15
and 16. With the parameters of the model bench at tt (signoff sim) the same
16 phases gave codes 11 to 15 and up to 5.49 ps. Every earlier case's tone
either had a code period as long as the block or longer, or was refused
before the search, so none of them met the fault.

A copy of F on an ideal quantiser, written in numpy for the purpose and not
kept, showed where the bias comes from. The products of F repeat when the
tone's phase over half a cycle repeats, that is after Q pairs, where Q is
the denominator of 4 fin/fs. With Q up to about 700 the worst phase gave 9
to 12 ps, and with Q near pi times the amplitude in LSB (about 1430 at -1
dBFS) up to 8 ps, where the harmonics of the quantisation error pass their
Bessel turning point. A sweep of the held values over the block of 3 LSB or
more brought the bias back to the 1 to 2 ps of a tone with no short period.
A rule on Q and that sweep alone would have refused the cases at 8.25 beat
cycles and 60 ppm, whose bias is at that floor, and needed other limits at
each level, so the routine instead quantises the measured tone ideally at
16 phases, each with its own offset of each channel within one LSB, forms
F on each trial and refuses the tone (status periodic) where one of them
reads 2 ps or more. The frequency comes from channel 1's phase advance
between the block's halves, to about 1e-9 cycles a pair, because a coarser
value sweeps the trial's held values and hides the repeat.

The routine was then run on the model from a temporary top, outside the
project's benches, with the model bench parameters of tt, ss_cold and
ff_hot (signoff sim). The tones at multiples of 12.5 kHz in the window (24
tones, 8 start phases over one step of their code period, bench skews of +50
and -50 ps) were refused in 380, 364 and 287 of 384 searches, and the
accepted ones left at most 2.67, 3.32 and 3.16 ps. Of 200 tones at random
frequencies, phases and bench skews between -55 and +55 ps, 26 were refused
at tt and 23 at ss_cold, and the rest left at most 1.97 and 2.02 ps.
Tones 0.25 and 0.5 Hz off 4.9 and 5.05 MHz were refused. Of the 24 tones 1
to 300 Hz off them, 20 were taken in all four of their searches at tt,
leaving 0.30 ps, and 4 read 2.0 to 2.5 ps in some searches and were refused
there. A first limit of 2.5 ps let through tones that left 4.25 ps at
ss_cold, and at 2 ps the worst was 3.32 ps. Over 8 phases the programmed
tone reads at most 0.77 ps at the three corners (0.92 ps on the case
parameters), and the tones 60 and 240 ppm off it and at 8.25 beat cycles at
most 1.60 ps (1.66 ps). A refused tone costs one block and the check, about 3 s of
Icarus time, and a search that passes the check about 1.5 s more than
before. make routine lists no miss after the fix.

12.15 A clamp node per code bit slowed every trim operating point
------------------------------------------------------------------

bench/trimcode.spice once read each code bit through its own behavioural
source (nodes x0 to x5, each a clamped fraction of vh) and formed the row
and column lines from those nodes. The figures were unchanged, but the
operating point of every trim bench run then took much longer: one skew
seed at tt took 72 CPU-seconds alone against 14 with the clamps written into
each line's expression, with the same residuals within 2e-5 ps. In the CI
run of that form the skew bench took 49.1 CPU-minutes against 10.2 and the
whole run 235.1 CPU-minutes. The clamps are again written into each line.

12.16 A clipping tone pulled the frequency measurement by a whole bin
----------------------------------------------------------------------

The routine took the 4.900 MHz tone at +1.9 dBFS, where each channel's
windowed RMS is 2.0 dB above the programmed tone and so inside the level
window, and reported ok with a code up to three steps off. The routine case
round_4900khz_loud (16 start phases over one 2 pi/200 step, bench skews of
+50 and -50 ps, tests/cases/model_linear.txt) left -7.0 ps at 5 of the 16
phases at +50 ps and -8.0 ps at 2 of the 16 at -50 ps, with the
quantisation check reading 0.43 to 1.13 ps. Above 0 dBFS the codes clip,
and the folded harmonics pull the lag-one correlation, which weighs every
component by its power. The phase advance between the block's halves
corrects at most half of 1/4096 cycle a pair, so from a start more than
that off it settled exactly 1/4096 cycle a pair from the tone (0.490244
against 0.490000 at 4.9 MHz). The ideal quantiser trials ran at that wrong
frequency, whose codes do not repeat, and read under 1.1 ps. Every earlier
case was at -1 dBFS or below, where nothing clips.

On an ideally quantised clipped sine, in numpy written for the purpose and
not kept, the pull grows with the level and with the distance from fs/4:
1.7 bins of the block (1/8192 cycle a pair each) at 4.9 MHz and +1.9 dBFS,
and 29.5 bins at 4.830 MHz, +6.5 dBFS and a 40 LSB offset, where the RMS of
the clipped tone is still within 3 dB of the programmed tone, so the level
check takes it. The routine now first takes the peak of channel 1's
windowed spectrum within 40 bins of the lag-one value, on a grid of 4 bins
and then of 1, on the lag-one value's side of fs/4, and refines it from
there by the phase advance as before. The folded harmonics lie at least 16
bins from the tone, where the window's sidelobes are below -92 dB. The
correlation F, the search, the refusals and the periodic check are as they
were, and the lag-one value still decides dc, near_nyquist and near_quarter.

The routine was then run on the model from a temporary top, outside the
project's benches, with tests/cases/model_linear.txt and the model bench
parameters of tt, ss_cold and ff_hot (signoff sim of this change). The 24
tones at multiples of 12.5 kHz in the window, at +1.9, +3.0 and +6.0 dBFS,
4 start phases over one step of their code period and bench skews of +50
and -50 ps, made 576 searches a parameter set. Before the fix 453 of them
were taken on the case parameters and 442 at tt, and 41 and 32 left over 6
ps, up to 32.0 and 31.7 ps (both at +6.0 dBFS). After it 37, 25, 8 and 6 were
taken at the four parameter sets and left at most 2.00, 0.30, 2.36 and 2.53
ps; all the others were refused as periodic. Of 160 tones at random
frequencies in the window, levels from -4 to +6.5 dBFS, phases and bench
skews between -55 and +55 ps, 144 to 146 were taken at each parameter set and
left at most 3.76 ps; the rest were refused as periodic, and one each as
near_quarter (8.5 beat cycles at +4.25 dBFS, which the lag-one value read
under 8) and tone_level. On every block that reached the check the frequency
was within 1.3e-8 cycle a pair of the tone. make routine then passes all 99
cases, in 239.0 CPU-seconds against 334.9 with the accepted loud searches;
every other case printed the same line as before, and search_top chose the
same codes at tt and ss_cold at both bench skews.
