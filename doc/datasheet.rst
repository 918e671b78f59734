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
                         \---- [tapmux] <-- trim[5:0] -> [fvf] --> vctrl2

The four bootstrapped switches are drawn as one cell in the mirrored order
ch1p, ch2p, ch2n, ch1n, with matched input and clock wiring. Its layout is
shown below (Magic, layout/sampler.tcl).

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
within a fraction of a picosecond. The input full scale is set by vref and
the top-plate parasitic capacitance, about 1.08 V differential peak (the
channel gain of the gain bench, 475 LSB/V at tt).

3 Electrical characteristics
============================

@TABLE@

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
     - code and valid registered on the rising edge; every bit clears and
       the bottom plates return to vref on the falling edge, while the
       switch is still open
   * - 13
     - the stream word (dout, dvalid, dch) registered on the rising edge
   * - 13 to 16
     - track; the sampling clock rises 1.6 ns after the falling edge of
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

The input is a sine at 4093/16384 of the 20 MS/s rate (about 4.996 MHz) near
-1 dBFS. For each code the routine discards the words of the first 2 us and
then captures a coherent block of 16384 words. Each block starts on a
channel 1 word and pairs it with the channel 2 word that follows. From the
mean-removed codes y1 and y2 it forms, with circular products over the block,

    F = E{ y1(k-1) y2(k-1) - y1(k) y2(k-1) }

For a sine F = -2 rms1 rms2 sin(w Ts) sin(w skew), so its sign is the sign
of the skew whatever the channels' offsets and gains, and F is negative when
channel 2 samples late. A higher code samples later, so F falls with code.

The routine first checks the tone at the starting code. Each channel's code
RMS must be within 3 dB of the programmed tone, and the lag-one correlation
of the interleaved codes within 0.05 of cos(2 pi 4093/16384). A tone folded
from fs - fin gives the same codes with the skew turned round, so one block
is also taken at the far end of the range, and the estimate must move the
right way. Then the six bits are searched MSB first, a bit being kept where
F is positive. A sign search ends on the code just below the zero, so F is
measured at that code c and at c + 1, and the code with the smaller
magnitude is kept. A search takes ten blocks, about 164,000 words or 8.3 ms
of converter time.

The routine returns a status and a code. Every status but ok and
out_of_range writes the starting code back. The status values are given in
the following table.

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
       trim range
   * - 2
     - no_tone
     - a channel's code RMS is over 20 dB below the programmed tone, and
       both channel means are within 10% of the tone amplitude of mid-scale
   * - 3
     - tone_level
     - a channel's code RMS is more than 3 dB from the programmed tone
   * - 4
     - dc
     - the RMS is as for no_tone but a channel mean is off mid-scale, or
       the lag-one correlation is above cos(2 pi 4093/16384) + 0.05
   * - 5
     - near_nyquist
     - the lag-one correlation is below cos(2 pi 4093/16384) - 0.05
   * - 6
     - aliased
     - the skew estimate moves over 10 ps the wrong way between the
       starting code and the far end of the range
   * - 7
     - no_stream
     - the stream stopped for over 10 us or lost a word

@TRIMRESULTS@

6 Limits still open
===================

@OPEN@
