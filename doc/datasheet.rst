.. ============================================================================
.. datasheet.rst   Almtic converter datasheet
.. ============================================================================

=====================================================================
Almtic: two-channel interleaved 10-bit SAR ADC, 20 MS/s, SKY130
=====================================================================

1 Description
=============

Almtic is a hard macro for SKY130 that converts a differential input at
20 MS/s with two 10-bit SAR channels of 10 MS/s each, sampling 50 ns apart.
Channel 1 is the timing reference. The sampling instant of channel 2 is
trimmed in production by a 6-bit code. The code selects a tap of a resistor
string, and a buffer copies the tap voltage to Vctrl2, which is precharged
on the boost capacitors of channel 2's bootstrapped switches. A higher Vctrl
gives the switch more gate overdrive, so it opens later on its
current-limited falling gate edge. The gate-source voltage stays within the
supply at every code. Channel 1 reads the fixed mid-tap (tap 32) through an
identical buffer, so both channels see the same Vctrl at code 32.

Each channel holds a differential bootstrapped sampler, a binary-weighted
MIM capacitor DAC with top-plate sampling and monotonic switching, a
StrongARM comparator and synchronous SAR logic of 16 clock cycles per
conversion. Each comparator decision reaches its DAC driver through a
storage element of its own, opened in the cycle of that comparison, so the
bit loop does not wait for a clock edge.

The block diagram is shown below.

::

              vinp, vinn (shared, mirrored routing)
                 |                         |
  ck1 --> [sampler: bootsw x2, ch 1]  [sampler: bootsw x2, ch 2] <-- ck2
                 |  vctrl1                 |  vctrl2
          [cdac p, n] -> [comparator] [cdac p, n] -> [comparator]
                 ^            |             ^            |
                 +-[sar_ctrl]-+             +-[sar_ctrl]-+
                        |                          |
                        +----[trim register, stream]----> dout, dvalid, dch
  vdda -- [rstring, 64 taps] -- tap 32 ---------------> [fvf] --> vctrl1
                         \---- [tapmux] <-- row, column -> [fvf] --> vctrl2

The four bootstrapped switches are drawn as one cell in the mirrored order
ch1p, ch2p, ch2n, ch1n, with matched input and clock wiring. Each switch
discharges its gate through a current mirror of one DC reference, dref,
drawn at the centre of the row between ch2p and ch2n and shared by all four
switches, so its own error moves both channels alike. Its bias line runs
along the row between two ground shields, away from the clock buses, and is
decoupled at each switch. The layout is shown below (Magic,
layout/sampler.tcl).

.. image:: plots/sampler_layout.png

2 Pins
======

The macro pins are listed in the following table. Buses are named bit by
bit in the SPICE view (code1_9 to code1_0, most significant first).

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 1.7 to 1.9 V
   * - vccd, vssd
     - supply
     - logic supply, the same voltage as vdda
   * - vref
     - input
     - DAC reference, 1.2 V from an outside reference with 10 Ohm or less
   * - vinp, vinn
     - input
     - differential input, common mode 0.6 V
   * - clk
     - input
     - SAR clock, 160 MHz
   * - ck1, ck2
     - input
     - sampling clocks, 10 MHz, high for 25 ns (track), sampling on the
       falling edge; ck2 is ck1 delayed by 50 ns
   * - rst_n
     - input
     - asynchronous reset, active low
   * - trim_in_5 to trim_in_0, trim_load
     - input
     - channel 2 trim code, taken into the trim register on a clk rising
       edge with trim_load high
   * - code1_9 to code1_0, code2_9 to code2_0
     - output
     - channel results, offset binary
   * - valid1, valid2
     - output
     - one clk cycle strobe per result
   * - dout_9 to dout_0, dvalid, dch
     - output
     - interleaved 20 MS/s stream: each result once, in sampling order,
       dch low for channel 1 and high for channel 2

The trim register resets to 32, where channel 2 samples with channel 1 to
within a fraction of a picosecond. It holds the code as one-hot row and
column lines (code = 8 x row + column), and the tap mux joins the tap to
Vctrl2's buffer through one column and one row switch. The input full scale is set by vref and
the top-plate parasitic capacitance, about 1.08 V differential peak (the
channel gain of the gain bench, 475 LSB/V at tt).

3 Electrical characteristics
============================

The characteristics are those of the sign-off run of this release
(``signoff run signoff/almtic.toml`` in a clean clone) at tt (1.8 V, 27 C),
ss_cold (1.7 V, -40 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C),
with the trim bench also at -40 C and 85 C at each corner. Extracted means
that the sampler is simulated from its Magic extraction and the other blocks
from their schematics with junction areas and estimated wire loads, apart
from the synthesised logic of the power bench (power row). Model means the
real-number model with the parameters that the model bench took from block
runs at that corner. They are given in the following table, with
the corner or point of each extreme.

.. list-table::
   :header-rows: 1
   :widths: 22 22 14 9 14 7 12

   * - Parameter
     - Conditions
     - Minimum
     - Typical
     - Maximum
     - Unit
     - View, bench
   * - Resolution
     -
     -
     - 10
     -
     - bit
     -
   * - Conversion rate
     - two channels of 10 MS/s
     -
     - 20
     -
     - MS/s
     -
   * - SNDR
     - 64-sample coherent sine, 9.69 MHz, -1 dBFS, code 32, thermal noise
       added from .noise
     - 56.05 (ff_hot)
     - 56.59
     - 57.21 (ss_cold)
     - dB
     - extracted, full
   * - SNDR, 256 samples
     - as above, bin 124
     -
     - not rerun
     -
     - dB
     - extracted, make full256
   * - Power, all supplies and vref
     - logic as the kit's schematic cell netlists, without junction or
       wiring capacitance, so the logic's share is a low estimate
     -
     - 0.888
     -
     - mW
     - extracted, power
   * - Comparator offset sigma
     - 30 seeds, input common mode 0.03 V
     -
     - 2.77
     -
     - mV
     - schematic mismatch, comp
   * - Channel gain mismatch
     - 30 seeds, magnitude
     - 0.000
     -
     - 0.049
     - %
     - extracted, schematic mismatch, gain
   * - Channel 2 shift, earliest
     - codes 0 to 63
     - -99.8 (ss_cold, 85 C)
     - -83.2
     - -67.5 (ff_hot, -40 C)
     - ps
     - extracted, trim
   * - Channel 2 shift, latest
     - codes 0 to 63
     - 65.8 (ff_hot, -40 C)
     - 81.8
     - 103.0 (ss_cold, 85 C)
     - ps
     - extracted, trim
   * - Trim step
     - adjacent codes
     - 2.09 (ff_hot, -40 C)
     - 2.53 to 2.67
     - 3.50 (ss_cold, 85 C)
     - ps
     - extracted, trim
   * - Channel 2 shift at code 32
     - against channel 1, nominal
     - -0.071 (ff_hot, 85 C)
     - -0.056
     - -0.040 (ss_cold, -40 C)
     - ps
     - extracted, trim
   * - Channel 2 shift at code 32, random
     - sigma over 30 seeds
     -
     - 2.56
     -
     - ps
     - extracted, schematic mismatch, skew
   * - Worst bootsw terminal voltage
     - gate-source, gate-drain, drain-source, codes 0 and 63, full-scale
       input
     - 1.760 (ss_cold, 85 C)
     - 1.876
     - 2.032 (ff_hot, -40 C)
     - V
     - extracted, trim
   * - Switch gate-source voltage
     - any code, full-scale input
     - 1.362 (ss_cold)
     - 1.416
     - 1.475 (ff_hot)
     - V
     - extracted, trim
   * - Skew left after the search
     - bench skew +50 ps on ck2
     - -1.16 (ss_cold)
     - -0.12
     - 0.60 (ff_hot)
     - ps
     - search on the model, extracted trim path, model
   * - Skew left after the search
     - bench skew -50 ps on ck2
     - -2.44 (ss_cold)
     - -0.46
     - 0.01 (ff_hot)
     - ps
     - as above
   * - Interleaving image after trim
     - 9.7 MHz, -1 dBFS, 0.15% gain mismatch, larger skew left
     - -62.71 (ff_hot)
     - -62.61
     - -62.61 (tt)
     - dBc
     - model
   * - Model against transistors
     - largest shift difference, 64 codes
     - 0.11 (tt)
     - 0.11
     - 0.26 (ss_cold)
     - ps
     - model and extracted, model
   * - Vctrl buffer phase margin
     - worst of both loops, hold and track, codes 0 and 63
     - 52.7 (ff_hot)
     - 56.4
     - 61.3 (ss_cold)
     - deg
     - extracted sampler as load, fvf
   * - Vctrl start-up
     - to 0.5 mV after the supply ramp
     - 1.95 (ff_hot)
     - 1.91
     - 2.16 (ss_cold)
     - us
     - extracted sampler as load, startup
   * - Vctrl step
     - trim DAC alone, smallest
     - 4.05 (ss_cold)
     - 4.28
     - 4.52 (ff_hot)
     - mV
     - schematic, trimdc
   * - Routed logic setup slack
     - slow and fast Liberty corners, 5% derate
     - +0.014 (slow)
     -
     - +0.202 (fast)
     - ns
     - routed, flow
   * - Routed logic hold slack
     - as above
     - +0.317 (fast)
     -
     - +0.715 (slow)
     - ns
     - routed, flow

The logic bench around the model compared every code, strobe, stream word,
trim register value and cycle-12 clear of 4096 conversions a channel with
no failure, and no output was unknown after reset. The routed logic has no
router or DRC violation.

The noise added in the SNDR runs is 47.5 uV a side from the sampler and
178.6 uV differential from the comparator, estimates of .noise at tt,
because ngspice has no periodic noise analysis. The output spectrum of the
full bench at tt in the sign-off run (56.6 dB SNDR, extracted sampler) is
shown below.

.. image:: plots/spectrum_tt.png


3.1 Records outside CI
----------------------

These runs are too long for CI and are make targets. Each was run once.

The 256-sample record of the full bench at tt (``make full256``, extracted,
tone in bin 124) gave 58.16 dB SNDR on the first release's sampler. It had
not finished on this release when this text was written, so neither its
figure nor its spectrum is given here.

With the other channel sampling a flat input 50 ns before each measured
edge, as in the converter (``make skew_kick``, 30 seeds at tt, extracted,
schematic mismatch, run on the sampler with the 10.5 um reference resistor),
channel 2 samples -4.31 to +5.25 ps from channel 1 at code 32, 2.72 ps sigma,
so the kick of each discharge on the shared bias line settles before the
other channel's edge. The same 30 seeds with one device group's mismatch at
a time (``make skew_groups``) gave the shares of doc/failures.rst 12.1: on
the first release's sampler the discharge reference took 8.89 ps and the
clock buffer 7.06 ps of 10.46 ps, and on this one (with the 10.5 um
resistor) 1.37 ps, 1.75 ps and 0.97 ps for the Vctrl buffers. The sign-off
run's skew bench, without the other channel's kick, gives -5.70 to +4.42 ps
and 2.56 ps sigma over the same 30 seeds on the 9 um resistor and the
one-hot tap mux, against -4.85 to +3.19 ps and 2.38 ps with the tree; the
same seed numbers gave other draws once the device list changed (the gain
bench's seeds moved too).

The model's records use the parameters that the sign-off's model bench took
at tt (``make density`` and ``make model_spectrum`` with MODEL_RUN naming
the sign-off run of this release), and they are the model's, not the
transistors'. The model has an ideal quantiser with the gain, offset and
noise of the block runs and no DAC mismatch, so its code density (2^20
samples) shows only noise: DNL -0.040 to +0.037 LSB, INL -0.030 to
+0.028 LSB, no missing code, as shown below.

.. image:: plots/model_density.png

The routine on the model at a +50 ps bench skew chose code 13, leaving
0.30 ps in the model, and a 16384-sample record there (9.70 MHz, -1 dBFS)
gives 60.56 dB SNDR, 85.9 dB SFDR and an image of -101.0 dBc, the model
having no gain mismatch in this record. The spectrum is shown below.

.. image:: plots/model_spectrum.png

4 Conversion timing
===================

Each channel runs 16 cycles of clk per conversion. Cycle n starts at the
n-th clk rising edge after the falling edge of the channel's sampling clock.
Both sampling clocks fall 4.7 ns after a clk rising edge, in the middle of
a clk low phase, and ck2 falls exactly 8 clk periods after ck1, so a
sampling edge moved by the trim or by up to 50 ps of skew never crosses a
clk edge. The cycles are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Cycle
     - Action
   * - 1
     - the logic sees the sampling clock low
   * - 2 to 11
     - comparison from the rising edge; the decision switches one DAC bit
       as soon as it is made (the tenth switches none)
   * - 12
     - code and valid registered on the rising edge; on the same edge every
       bit clears and the bottom plates return to vref, at least 2.0 ns
       before the switch closes at the slow corner
   * - 13
     - the stream word (dout, dvalid, dch) registered on the rising edge
   * - 13 to 16
     - track; the sampling clock rises 4.7 ns after the rising edge of
       cycle 12

A result therefore leaves on code1 or code2 about 71 ns after its sampling
edge and on dout one clk period later. The stream carries channel 1 and
channel 2 words alternately, 50 ns apart. A reset between a valid strobe
and its stream word drops that word.

5 Trim procedure
================

The trim is set once in production, on a tester, by the routine in
model/trim_search.sv. It talks to the converter through the pins alone. It
writes a code through trim_in and trim_load and reads the interleaved stream
on dout, dvalid and dch.

The input is a sine at 4087/16384 of the 20 MS/s rate (about 4.989 MHz) near
-1 dBFS. For each code the routine discards the words of the first 2 us and
then captures a coherent block of 16384 words. Each block starts on a
channel 1 word and pairs it with the channel 2 word that follows. From the
mean-removed codes y1 and y2 it forms

    F = E{ w(k) [ y1(k-1) y2(k-1) - y1(k) y2(k-1) ] }

with w a four-term Blackman-Harris window over the block, whose weights
also serve the means and the powers. For a sine F = -2 rms1 rms2 sin(w Ts)
sin(w skew), so its sign is the sign of the skew whatever the channels'
offsets and gains, and F is negative when channel 2 samples late. A higher
code samples later, so F falls with code.

Near fs/4 the skew term of F is small against the product of the tone with
itself, which beats at twice the tone's distance from fs/4. With circular
products alone a tone that is no whole number of beat cycles a block leaves
a bias of hundreds of ps; the window holds it to 0.056 ps from 8 beat cycles
a block on (0.080 ps at 7.75, 0.8 ps at 2.25, ideal sampled tones at 12 to
24 phases). The routine measures the tone's frequency from the lag-one
correlation of the interleaved codes and refuses a tone within 8 beat cycles
of fs/4. The programmed tone is 9 beat cycles below fs/4, on an odd bin so
that the codes do not repeat within the block.

A tone whose sampled phases repeat within the block leaves a quantisation
error that is locked to the tone and does not average out of F. A round
frequency is the usual case. At 4.900 MHz, which is 49/200 of the rate, both
channels' codes repeat every 200 samples, and the zero of F can then sit
several trim steps from the skew's zero, by an amount that depends on the
tone's phase against the clock. The routine therefore measures the tone's
frequency closely enough that the repeat shows, in two steps. The lag-one
correlation weighs every component of the codes by its power, so on a tone
that clips the folded harmonics pull it; on an ideally quantised clipped
sine whose RMS passes the level check the pull reaches 29.5 bins of the
block (a bin is 1/8192 cycle a pair), and about 2 beat cycles near fs/4.
The routine first takes the peak of channel 1's windowed spectrum within 40
bins of the lag-one value, on a grid of 4 bins and then of 1, on the
lag-one value's side of fs/4, where channel 1 alone would see the tone's
image. Channel 1's phase advance between the two halves of the block, which
corrects up to one bin, then refines it; on the model it came within 1.3e-8
cycles a pair of the tone on every block that reached this check, at levels
from -4 to +6.5 dBFS (failure note 12.16). The routine quantises the
measured tone with an ideal 10-bit quantiser at 16 phases, each with its own
offset of each channel within one LSB, and forms F on each trial. A tone for
which one trial reads a skew of 2 ps or more is refused. The programmed tone
reads below 0.8 ps on the model at every corner, and most round frequencies
in the window are refused, clipping or not. The tones taken are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Quantity
     - Below fs/4
     - Above fs/4
   * - Tone frequency
     - 4.830 to 4.990 MHz
     - 5.010 to 5.148 MHz
   * - Beat cycles a block against fs/4
     - 8 to 139
     - 8 to 121
   * - Level of each channel
     - windowed RMS within 3 dB of the programmed tone; a tone that clips
       stays inside up to about +6.5 dBFS
     - the same
   * - Skew read on the ideally quantised tone
     - below 2 ps in each of the 16 trials
     - below 2 ps in each of the 16 trials

The routine first checks the tone at the starting code. A tone folded from
fs - fin gives the same codes with the skew turned round, so one block is
also taken at the far end of the range, and the change of F between the two
codes is compared with the change that the tone's measured level and
frequency and the nominal step of 2.9 ps predict. A ratio of -0.25 or below
is a folded tone, and one between -0.25 and +0.25 a trim path that does not
respond. Then the six bits are searched MSB first, a bit being kept where F
is positive. A sign search ends on the code just below the zero, so F is
measured at that code c and at c + 1, and the code with the smaller
magnitude is kept. A search takes ten blocks, about 164,000 words or 8.3 ms
of converter time.

The routine returns a status and a code. Every status but ok and
out_of_range writes the starting code back. The checks run in the order
channel silent, lag-one window, distance from fs/4, level, quantisation. The
status values are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Value
     - Status
     - Condition
   * - 0
     - ok
     - the search ended on a code from 1 to 62
   * - 1
     - out_of_range
     - the search ended on code 0 or 63, so the skew may lie beyond the
       trim range; the rail code is kept
   * - 2
     - no_tone
     - a channel's windowed RMS is over 20 dB below the programmed tone,
       and both channel means are within 10% of the tone amplitude of
       mid-scale
   * - 3
     - tone_level
     - a channel's windowed RMS is more than 3 dB from the programmed tone
   * - 4
     - dc
     - the RMS is as for no_tone but a channel mean is off mid-scale, or the
       lag-one correlation is above cos(2 pi 4087/16384) + 0.05 (a tone
       below 4.830 MHz)
   * - 5
     - near_nyquist
     - the lag-one correlation is below cos(2 pi 4087/16384) - 0.05 (a tone
       above 5.148 MHz)
   * - 6
     - aliased
     - F's change between the starting code and the far rail is -0.25 times
       the predicted change or less
   * - 7
     - no_stream
     - the stream stopped for over 10 us or lost a word
   * - 8
     - near_quarter
     - the tone is within 8 beat cycles a block of fs/4 (4.990 to
       5.010 MHz), a tone at exactly fs/4 included, as the lag-one value
       reads it: a tone that clips may be refused up to about 10 beat
       cycles away
   * - 9
     - no_response
     - that ratio lies between -0.25 and +0.25
   * - 10
     - periodic
     - one of the 16 trials of the measured tone through an ideal quantiser
       reads a skew of 2 ps or more, because the tone's sampled phases
       repeat within the block (a round frequency such as 4.900 MHz, at
       any level that the level check takes)

The routine's cases (make routine, on the model) cover tones at 2.25, 2.75
and 8.25 beat cycles a block at four start phases each, a tone at exactly
fs/4 and a folded tone at four phases each, tones 60 ppm off the
programmed bin on either side, and a 4.900 MHz tone at 16 start phases over
one 2 pi/200 step, at -1 dBFS with a bench skew of +50 ps and at +1.9 dBFS
with +50 and -50 ps, where the routine must either refuse the tone or leave
the model within 6 ps. All 99 cases pass in the run of this release (make
routine, on tests/cases/model_linear.txt); the 4.900 MHz tone at +1.9 dBFS,
whose codes clip, is refused as periodic at every phase, the check reading
5.94 to 8.65 ps.

The routine was run on the model at every corner by the model bench, and
the code it chose was then simulated on the transistor trim path with the
same bench skew on ck2 through its 50 Ohm source. The codes and the skew
left are given in the following table (sign-off, bench model).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 16 18

   * - Corner
     - Code at +50 ps
     - Skew left
     - Code at -50 ps
     - Skew left
     - Model error
   * - tt
     - 13
     - -0.12 ps
     - 51
     - -0.46 ps
     - 0.11 ps
   * - ss_cold
     - 15
     - -1.16 ps
     - 48
     - -2.44 ps
     - 0.26 ps
   * - ff_hot
     - 11
     - 0.61 ps
     - 54
     - 0.01 ps
     - 0.11 ps

The model against the transistors at tt is shown below.

.. image:: plots/model_tt.png

The trim curves of the extracted sampler at every corner and temperature
are shown below (sign-off, bench trim).

.. image:: plots/trim_curves.png


6 Limits still open
===================

Every row of the specification is met at every corner in the sign-off run
of this release. Each DAC bit is held by a set-reset store of three NAND
gates, because no kit latch passes a decision to its DAC driver within the
1.2 ns of the bit loop at the slow corner (1.35 ns at best). A decision near
metastability can pull both comparator outputs low for a moment, and a store
keeps what sets it, so each set also clears the other side's store and
overrides a clear: the winner's set undoes a glitch of the losing side. A
comparator still undecided when its enable falls would leave both sides of
the bit set; no run has shown it. The stretch image row, which asks for
-66 dBc at a gain mismatch of 0.15%, is missed, because that mismatch alone
leaves -62.5 dBc.

Two rows of the project's own and one locked row stand in
``signoff/pending``, so the sign-off ends SIGNOFF OPEN for both
configurations:

- The worst terminal voltage of a bootsw device reaches 2.032 V in
  the trim bench at ff_hot, -40 C, where MPRE's gate sees the discharged gate
  while ct is still at the input plus Vctrl, and 1.963 V in the sampler bench
  at ff_hot, where the first clock inverter's output overshoots vdda by 63 mV
  on the ck edge, against 1.95 V. The first release gave 2.13 V.
- The sampler's own configuration (``signoff/sampler.toml``) cannot judge
  sampler_vgs with Vctrl from the trim DAC, because a drawn block's
  configuration fails every row whose bench holds an undrawn cell. The same
  bench runs in ``signoff/almtic.toml``, where its row sampler_vgs_fed is met
  (1.491 V at ff_hot against 1.9 V).

The following budgets of the design plan are not met, and each stands in
``signoff/pending``:

- The mean trim step runs from 2.12 ps (ff_hot, -40 C) to 3.22 ps
  (ss_cold, 85 C) against 2.62 ps at tt, so ss_cold, 85 C lies 23% above it,
  outside a 20% band. The shared reference's current follows neither the
  supply nor the resistor corner. No corner tracking from a replica is built,
  because the worst-corner span (-67.5 and +65.8 ps at ff_hot, -40 C) already
  covers 50 ps plus 3 sigma of the random skew (3 x 2.56 ps), and the largest
  step (3.50 ps at ss_cold, 85 C) meets the 3.6 ps target.
- The RC share of the trim sensitivity at code 0 reaches 0.40 at
  ss_cold, 85 C against 0.25, the Vctrl error at the sampling instant
  after the hold-phase recharge 1.22 mV at ff_hot (0.45 mV at tt, fvf bench)
  against 0.3 mV, and the vref ripple at the
  comparator clock edges 4.6 mV at tt and 6.4 mV at ss_cold against 1.1 mV (full bench).
- The conversion error beyond quantisation keeps the 64-sample SNDR at tt
  (56.59 dB) below the 58 dB aim.
- The even-order part of the sampling-instant shift at code 63 is 15 to
  21 ps at tt (0.1, 0.6 and 1.1 V inputs, single-switch runs), because MTOP
  still conducts where ct exceeds vdda plus its threshold. The SNDR rows
  cover it.
