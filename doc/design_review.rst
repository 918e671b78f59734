.. ============================================================================
.. design_review.rst   Faults found in the Almtic plan and their cover
.. ============================================================================

=======================
Almtic plan review
=======================

1 Findings
==========

The plan was reviewed by reading before any circuit existed, and the faults
below were shown by hand-worked cases. Each was fixed in the plan, and no
limit was eased. The table gives the failing case, its severity, the fix and
the test or run that covers it. Where that test comes with a part that is not
built yet, the part is named, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ss_cold, code 0 to 1: overdrive 0.25 V, Ron near 60 Ohm and 1.83 pF
       a side give a 4.6 ps step, because the track delay Ron C/Vov grows
       as 1/Vov squared.
     - high
     - Ron x C at most 65 ps at code 0, RC share at most 15% at mid-code and
       25% at code 0, overdrive at least 0.3 V at code 0, a 1.7 V/ns gate
       ramp over a 0.28 V window.
     - trim bench rows trim_step, trim_low and trim_high at the six corner
       and temperature points. The bench prints the RC share at codes 0
       and 63.
   * - 2
     - ff at -40 C with small steps on codes 33 to 63 gives a short side of
       56.9 ps against 60 ps, because the range sum left out step
       non-uniformity.
     - high
     - Typical step 2.9 ps, non-uniformity within 10%, channel offset at
       code 32 within 3 ps, corner spread times step spread at most 2.07.
     - trim rows at six points. The trim bench prints the mean step and the
       ratio of the largest to the smallest step.
   * - 3
     - A plain PMOS follower shifts Vctrl by +0.25 V at ss_cold and -0.21 V
       at ff_hot, so the top codes compress and the follower loses
       headroom at ff_hot code 0.
     - high
     - An error amplifier closes a unity-gain loop around the flipped
       voltage follower. The tap window is 0.68 to 0.83 of vdda.
     - trim_monotonic and trim_high at six points, fvf_stability, and the
       fvf bench printing each device's saturation margin at codes 0 and 63.
   * - 4
     - A straight-line trim model misses the 3 ps agreement row by 3.2 to
       4.3 ps when the step tapers by 15%.
     - high
     - The model composes the sampling instant against Vctrl (five sampler
       runs, ramp term plus RC term) with Vctrl against code, at one corner.
     - model_agreement at every corner (model bench).
   * - 5
     - With 3.3 ps steps and +50 ps skew a sign-only search ends one code
       short, 2.8 ps off, and up to 6.5 ps with the model error.
     - high
     - After the sixth bit F is measured at c and c + 1 and the smaller
       magnitude is kept.
     - residual_plus50 and residual_minus50 at every corner (model bench),
       and the routine cases with the zero crossing at 0.1 and 0.9 of a code
       (make routine).
   * - 6
     - Over 16384 samples the two sums of F differ by one term, a bias of up
       to 3.6 ps at zero skew depending on the start phase.
     - high
     - Circular products over the coherent block.
     - The routine case at zero skew over 16 start phases, bias within
       0.3 ps (make routine).
   * - 7
     - Returning the bottom plates through the closed switch drives a top
       plate toward 2.2 V, draws 1.62 pC from vref and kicks the shared input
       by 0.5 V during the other channel's conversion.
     - medium
     - The bottom plates return on the rising edge of cycle 12, while the
       switch is still open; the SDC holds every DAC fall 2.0 ns before the
       sampling clock rises.
     - The full bench prints the highest top-plate voltage (1.112 V at tt)
       and the vref ripple at the comparator clock edges of both channels.
       The RTL bench checks the codes on an ideal array, and the logic bench
       around the model checks every DAC bit before the rising edge of
       cycle 12 and the clear 0.5 ns after it. The flow's setup rows time
       the clear against a virtual sampling clock: +0.153 ns of slack on
       the 2.0 ns budget at the slow corner, routed.
   * - 8
     - With the tester's source off, or at the aliased tone, the tone check
       passes and the search returns a random code or runs to a rail.
     - medium
     - Code RMS within 3 dB of the tone, lag-one correlation within 0.05,
       tone below fs/2, a search ending at code 0 or 63 reported.
     - Routine cases with DC, a tone near fs/2, no tone, the aliased tone and
       a skew beyond range (make routine).
   * - 9
     - The CPU budget summed 163 CPU-minutes before faults, builds and
       layout checks, over 28 minutes on 8 cores.
     - medium
     - A 153 CPU-minute table that counts builds, layout checks and faults,
       each fault aimed at the shortest bench.
     - The time of each bench in the CI log of every landing.

2 Second review
===============

Three more cases were found by reading the plan and the specification. Each
was checked against the design as built, and the table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The SAR logic delay is in no timing budget. With 1.6 ns of clock tree,
       gate and flip-flop delay at ss_cold the DAC has 1.5 ns to settle, and
       the RTL co-simulation has no gate delay at all.
     - high
     - The gate netlist of the converter benches carries the Liberty delays
       of each corner (flow/logic_delays.toml, from the kit's tt, ss at
       1.60 V and ff at 1.95 V files), and the decisions reach the DAC
       through latches (finding 14). The power bench measures the
       transistor delays at tt (0.11 ns to the comparator clock, 0.58 ns
       from a decision to its DAC switch). The comparator and DAC paths are
       constrained in the flow, and its routed delays replace the Liberty
       ones (flow/routed_delays.toml).
     - full bench at each corner, power bench (clk_to_comp_clk_s,
       decision_to_dac_s), and the flow's slack rows.
   * - 11
     - A search block that starts on a channel 2 result pairs the lags as T
       and 3T, so F takes the wrong sign and the search ends 50 ps off with
       no error.
     - high
     - Every block starts on a channel 1 result and pairs it with the
       channel 2 result that follows. The routine is tested with code
       changes and capture starts at both channel phases.
     - The routine case of both capture and code-change phases (make
       routine).
   * - 12
     - The fine code added the residue to the full 10-bit code, so the last
       decision was counted twice. Two channels with equal gain and
       different offsets read up to 0.24% mismatch.
     - high
     - The fine code is the nine decisions that switched the DAC plus the
       final residue. The tenth decision is left out.
     - gain bench through scripts/fine_gain.py, whose tests put a known
       input on both sides of a last-bit transition and give two channels
       equal gain with opposite comparator offsets.

3 Review of the revised plan
============================

After the whole converter first ran at typical, the plan gained the trim
register and output stream, a timing budget for the bit loop, the model
bench, a configuration of its own for the drawn sampler, the flow and the
planted faults. One more reading of those parts found three faults, given in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Once the sampler is drawn every bench simulates its extraction, so a
       planted fault in the bootsw schematic (boost capacitor precharged
       from vdda) changes nothing that runs, and the model and the
       transistor sweep would both go flat and still agree.
     - high
     - The fault that must move a figure of the model exchanges the two
       buffer inputs in trimdac.spice. Channel 1 then follows the code and
       channel 2 sits at tap 32, so the search runs to a rail. The model
       bench prints the residual also when the search reports out of range.
     - The fault entry aimed at residual_plus50 (model bench): the search
       ends out of range at code 0 and 133.8 ps of skew is left at tt.
   * - 14
     - With each decision held in a falling-edge flip-flop, the bit loop at
       ss, 1.6 V and a 5% derate is 6.78 ns (clock gate 0.29 ns, comparator
       2.4 ns, enable and setup 0.84 ns, flip-flop and driver 1.25 ns, DAC
       2.0 ns) against the 6.25 ns period.
     - high
     - Each decision sets a store of three NAND gates that its own clock
       gate opens in the cycle of its comparison. The store takes the
       comparator's decision outputs, which are both high in reset, so a DAC
       bit moves once, when its decision is made. A kit latch needed
       1.09 ns from D to Q at ss and missed the budget (doc/failures.rst
       11.3). A set also clears the other side's store and overrides a
       clear, so a glitch of the losing decision is undone by the winner
       (doc/failures.rst 11.6 to 11.9). The flip-flops only count cycles
       and hold the result. Each converter run carries the routed delays of
       its own corner.
     - The RTL bench gives the comparator random decision delays of 0.1 to
       2.9 ns and, one comparison in eight, a reset only 10 ps after its
       clock falls. Another one in eight is near metastability: the losing
       output falls up to 0.3 ns before the winner and returns 0.2 ns after
       it. It checks every code, one rise for each weight while the
       comparator clock is high (and one rise and fall of the loser after a
       comparison near metastability), and the plates back on vref after
       cycle 12.
       sndr_corners runs with the routed delays of each corner, and the
       flow's slack rows time the routed logic at the slow and fast
       corners.
   * - 15
     - The sign-off run runs the faults last, one core each. On two cores
       the model fault alone reruns the model bench at three corners on one
       core, 24 minutes after everything else, and the run passes the
       120-minute limit.
     - high
     - The budget counts the build, half of the benches and then the longest
       fault as the wall time on two cores. The model bench is held to 6
       CPU-minutes a corner and the trim sweep to 3.5 CPU-minutes a point.
     - The CPU time of each bench and of the whole run, recorded at every
       landing. The two faults of this release, exchanged tap-mux selects
       (the trim DAC's DC bench, 11 s in the sign-off run) and a missing via
       in the sampler (its LVS, 6 s), are short, the bit-store fault reruns
       the logic bench (under a minute), and the trim-buffer fault reruns
       the model bench at three corners (20.4 minutes in the CI run of
       this release, 4.2 to 8.1 a corner). Sign-off runs four simulations
       at once, which kept that CI run at 149.0 CPU-minutes.

4 Review of the first release's circuit
=======================================

The first release's netlists and benches were read, and bootsw was
simulated alone at tt and ff_hot with a real CDAC and comparator as load and
the kit's Monte Carlo sigmas. The six findings and their outcome are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Channel skew at code 32 is 10.9 ps sigma over 30 seeds on the
       extracted sampler, so at ff_hot -40 C (span -64.3 and +65.7 ps) a
       part 1.5 sigma off cannot take out a 50 ps board skew. Each switch
       has its own 1 x 1 um discharge reference and a minimum clock buffer.
     - high
     - Attribution on the extracted sampler by device group (failure note
       12.1): the reference 8.89 ps, the clock buffer 7.06 ps. One DC
       reference for the four switches in dref, the clock chain twice as
       wide with MGU and MK moved to ck, the Vctrl buffer pairs six times
       the area.
     - The own row skew_mismatch (bench skew, 30 seeds, sigma at most
       3.3 ps: 2.38 ps in the sign-off run), the record make skew_kick
       (the same with the other channel sampling before each edge) and the
       record make skew_groups.
   * - 17
     - ff_hot, code 63, flat input: zb reaches 2.22 V, cb and gp dip to
       -0.30 V on every track start, so MBOT, MZN, MK and MGU are
       overstressed. No bench checked any device but MS.
     - high
     - No long-L gate on zb (MZP short, RZ in series), MBOT held on through
       the track start by MZN on x1, MK slow, MBOT wider (failure note
       12.4).
     - The own rows switch_stress (trim bench, channel 2 at codes 0 and 63)
       and sampler_stress (sampler bench), each at 1.95 V, printing the
       device and terminal pair that set the figure.
   * - 18
     - MREF is one 1 um finger against MCS's 11 um fingers; the ratio is
       29 against 22 drawn and falls 15% from -40 C to 85 C. This feeds the
       mean step spread of 2.06 to 3.60 ps.
     - medium
     - dref's MREF is two fingers of the 5.5 x 1 um unit that each MCS
       repeats four times. No corner tracking from a replica was added.
     - The trim rows at the nine points and the step figures they print.
   * - 19
     - Above about 0.8 V of input ct exceeds vdda plus the threshold of
       MTOP, which stays on, and the discharge pulls ct and cb down; the
       sampling instant moves with the input (about 10.5 ps of even-order
       differential shift at full scale).
     - medium
     - The discharge enable comes three stages after MGU lifts gp, because
       MGU and MK now sit on ck. MTOP still conducts at the top of the
       range (failure note 12.3); the even-order shift at code 63 and tt is
       15 to 21 ps against 18 ps before, so not cured.
     - The SNDR rows at every corner, and the trim bench's stress runs at
       both input ends.
   * - 20
     - bench/comp.sp drives the comparator through 50 Ohm, which restores
       kickback and tail carry-over within 70 ps; in the converter the top
       plates float.
     - medium
     - A variant behind the real sampler with floating top plates,
       bench/comp_float.sp.
     - The record make floating, 30 seeds at tt: 2.48 mV sigma floating
       against 2.73 mV driven at the same common mode (2.77 mV at 0.03 V),
       within 10%, so the comparator_offset row keeps the driven bench.
   * - 21
     - bench/sampler.sp, which feeds the locked sampler_vgs row, takes Vctrl
       from an ideal source through 1 kOhm, and bench/model_sampler.sp
       drives the buffers from ideal taps.
     - medium
     - Both take Vctrl from the trim DAC (string, tap mux and buffers).
     - The sampler bench (sampler_vgs, sampler_stress) and the model bench.

5 Review of the next release's plan
===================================

The plan for the next release was given with the specification to one
reviewer, who worked cases by hand and with arithmetic on ideal sampled
sines and ran no circuit simulation. The five findings and their outcome are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A tone 0.25 bin off the programmed one (61 ppm) passes both tone
       checks. With Hann weighting and 2.25 beat cycles a block the bias is
       113 ps, and the programmed tone was 3 beat cycles from fs/4.
     - high
     - Four-term Blackman-Harris weights, a refusal (near_quarter) below 8
       beat cycles a block, the tone at bin 4087 (9 beat cycles, failure
       note 12.6), and an alias check against the change of F that the
       model predicts.
     - The routine cases in CI (make routine): 2.25, 2.75 and 8.25 beat
       cycles at four phases each, exactly fs/4 and an aliased tone at four
       phases each, and a tone 60 ppm off its bin.
   * - 23
     - A continuous echo at exactly fs/4, locked to the crystal, gives a
       false skew of -31.5 ns, so a background loop would run to a rail,
       and an RMS ratio that reads the cotangent of its phase.
     - high
     - Belongs to the calibration modes, which are not built in this
       release; the production routine refuses such a tone (near_quarter).
     - The routine case quarter_rate; the modes' own benches come with the
       modes.
   * - 24
     - The listed shares of the skew summed to 6.3 ps against 10.9 ps
       measured, and widening MI2 alone moves its share onto MI1P.
     - high
     - The attribution on the extracted sampler with the same 30 seeds
       (failure note 12.1), and whole stages scaled with their drivers.
     - make skew_groups and the row skew_mismatch.
   * - 25
     - A reference clocked by a sampling clock gives no current before the
       first clock, and the two channels' edges sit on different points of
       its ripple unless it has about 650 pF.
     - high
     - A DC reference (dref) with a shielded line, decoupled at each switch,
       and a reference transconductance near 0.5 mS.
     - The record make skew_kick, the skew bench with the other channel
       sampling a flat input 50 ns before each measured edge (2.72 ps sigma
       over 30 seeds with the 10.5 um resistor); it is kept out of CI for
       its CPU time, and the CI row's bench samples one channel alone.
   * - 26
     - Separate drawn blocks drop the longest top-plate routes: channel 1's
       outputs sit about 90 um further from their CDACs than channel 2's.
     - high
     - Belongs to the drawn channel core, which is later work.
     - Not covered in this release; the CDACs and comparators are still
       schematics with estimated wire loads.
   * - 27
     - A 4.9 MHz tone repeats its codes every 200 samples, and the search
       ended ok 7.2 ps from zero.
     - high
     - F on the measured tone quantised ideally at 16 phases; refused
       (periodic) from 2 ps.
     - Routine case round_4900khz (make routine).
   * - 28
     - The power bench's logic is the kit's schematic cell netlists, without
       junction or wiring capacitance.
     - low
     - The power rows call the logic's share a low estimate, against 2 mW.
     - Not covered by a bench.
   * - 29
     - A clipping tone's harmonics pulled the measured frequency a bin off;
       the search ended ok 8 ps from zero.
     - high
     - The spectrum's peak near the lag-one value starts the refinement.
     - Routine case round_4900khz_loud (make routine).
