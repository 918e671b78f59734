<!-- ======================================================================
     README.md   Almtic overview, results and commands
     ====================================================================== -->

# Almtic

Almtic is a two-channel time-interleaved 10-bit SAR ADC hard macro for
SKY130. Each channel converts at 10 MS/s and the pair gives 20 MS/s. Channel 1
is the timing reference. The sampling instant of channel 2 is trimmed by a
6-bit code that sets the voltage Vctrl2 precharged on the boost capacitors of
its bootstrapped switches. More gate overdrive opens the switch later on a
current-limited falling gate edge, so the code moves the sampling instant in
steps of a few picoseconds while the gate-source voltage stays within the
supply. Channel 1 takes the fixed mid-tap of the same resistor string through
an identical buffer.

## 1 Block diagram

The converter is built from the cells below. Leaf cells are xschem
schematics in `xschem/`, the levels above are SPICE subcircuits in `spice/`,
and the SAR logic is SystemVerilog in `rtl/`. The sampler is drawn in Magic
by `layout/sampler.tcl`, and every converter and trim bench simulates its
extraction.

```
              vinp, vinn (shared, mirrored routing)
                 |                         |
  ck1 --> [sampler: bootsw x2, ch 1]  [sampler: bootsw x2, ch 2] <-- ck2
                 |  vctrl1                 |  vctrl2
          [cdac p, n] -> [comparator] [cdac p, n] -> [comparator]
                 ^            |             ^            |
                 +-[sar_ctrl]-+             +-[sar_ctrl]-+
                        |                          |
                      code1                      code2
  vdda -- [rstring, 64 taps] -- tap 32 ---------------> [fvf] --> vctrl1
                         \---- [tapmux] <-- trim[5:0] -> [fvf] --> vctrl2
```

Each decision of the comparator reaches its DAC driver through a latch of
its own, opened by a clock gate in the cycle of that comparison, so the bit
loop does not wait for a clock edge. Each bootsw holds an off copy of its
switch from the other input, which turns the drawn switch's hold-mode
feedthrough (about 14.5 fF) into common mode.

## 2 Results

The run named "sign-off" is `signoff run signoff/almtic.toml`, as `make
test` runs it, at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and
ff_hot (1.9 V, 85 C, low R and C), with the trim rows also at -40 C and 85 C
at each corner. "Extracted" means that the sampler is simulated from its
Magic extraction (capacitance only) and the other blocks from their
schematics, with junction areas and estimated wire loads. No figure comes
from the model, which is not built yet. The figures are those of the
sign-off run in a clean clone of this release, given in the following table.

| Row | Limit | Typical | Worst of the corners | View | Run |
|---|---|---|---|---|---|
| SNDR, 64-sample coherent sine at 31/64 fs, -1 dBFS | 55 dB (tt), 52 dB | 56.92 dB | 56.00 dB (ss_cold) | extracted | sign-off, bench full |
| Power, all supplies and vref | at most 2 mW | 0.634 mW | tt only | extracted, logic as the kit's transistor netlists | sign-off, bench power |
| Comparator offset sigma, 30 seeds | at most 4 mV | 2.77 mV | tt only | schematic mismatch | sign-off, bench comp |
| Channel gain mismatch, 30 seeds | at most 0.15% | 0.047%, worst seed | tt only | extracted, schematic mismatch | sign-off, bench gain |
| Trim span, codes 0 to 63 | -60 and +60 ps | -83.1 to +96.4 ps | -64.3 to +65.7 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Largest trim step | at most 4 ps | 3.36 ps | 3.66 ps (tt, 85 C) | extracted | sign-off, bench trim |
| Smallest trim step | at least 0 ps | 2.47 ps | 1.99 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Switch gate-source voltage | at most 1.9 V | 1.403 V | 1.464 V (ff_hot) | extracted | sign-off, bench trim |
| Switch gate-source, sampler alone, Vctrl at both window ends | at most 1.9 V | 1.414 V | 1.476 V (ff_hot) | extracted | `signoff run signoff/sampler.toml`, bench sampler |
| Vctrl monotonic in code (own row) | at least 2 mV a step | 4.29 mV | 4.05 mV (ss_cold) | schematic | sign-off, bench trimdc |
| Vctrl buffer phase margin, outer and follower loops, hold and track | at least 45 deg | 61.4 deg | 57.9 deg (ff_hot) | extracted sampler as load | sign-off, bench fvf |
| Vctrl start-up to 0.5 mV | at most 10 us | 1.14 us | 1.60 us (ss_cold) | extracted sampler as load | sign-off, bench startup |
| Logic outputs unknown after reset | 0 | 0 | tt only | RTL | sign-off, bench logic (Icarus) |
| Residual skew, image, model agreement, logic bench, flow | see the limits | not built | | | listed in `signoff/pending` |

The sampler passes DRC (KLayout deck and Magic's full rules), LVS and
extraction in its own configuration. It measures 48,449 um2 with 1948 fF of
extracted wiring, and its planted missing via is caught by LVS. The planted
exchange of two tap-mux select bits is caught by the trimdc row at every
corner. The channel 2 shift at code 32 against channel 1 is -0.08 ps at tt
and within -0.09 ps at every trim point (sign-off, bench trim, extracted).
The Vctrl buffer margins of the sign-off run are given in the following
table, each the worse of codes 0 and 63.

| Corner | Outer loop, hold | Outer loop, track | Follower loop, hold | Follower loop, track |
|---|---|---|---|---|
| tt | 62.5 deg | 63.2 deg | 66.3 deg | 61.4 deg |
| ss_cold | 67.6 deg | 68.2 deg | 68.4 deg | 62.1 deg |
| ff_hot | 57.9 deg | 58.9 deg | 65.1 deg | 60.7 deg |

The follower loop is broken across the 2 kOhm gate resistor RG by a voltage
and a current injection, with the outer amplifier's output held by 1 F in
those AC runs alone.

In the SNDR runs the thermal noise of the sampler and the comparator is added
at the source as a seeded random value for each sample, 47.5 uV a side and
178.6 uV differential. Both are estimates from .noise at tt (benches
noise_sampler and noise_comp), because ngspice has no periodic noise analysis
and its devices are silent in a transient. The output spectrum of the tt run
is shown below.

![Output spectrum at tt](doc/plots/spectrum_tt.png)

### 2.1 Records outside CI

These runs are too long for CI and were made once from this release with
the make targets named. Each figure is from the extracted sampler unless
stated.

A 256-sample record of the full bench at tt (`make full256`, tone in bin
124 at 9.69 MHz, noise added as in CI) gives 57.54 dB SNDR. Its largest spur
is -65.3 dBc (bin 44), the third harmonic -68.1 dBc and the interleaving image
-78.2 dBc. The spectrum is shown below.

![256-sample spectrum at tt](doc/plots/spectrum_256.png)

The comparator offset over 30 seeds at tt (`make mismatch`, bench comp,
schematic mismatch) is given in the following table.

| Input common mode | 0.03 V | 0.3 V | 0.6 V |
|---|---|---|---|
| Offset sigma | 2.77 mV | 2.66 mV | 2.59 mV |
| Range | -8.0 to +4.5 mV | -7.0 to +4.5 mV | -6.5 to +4.0 mV |

Over the 30 seeds of the sign-off gain run (extracted sampler, schematic
mismatch) the channel offsets are -0.004 and +0.015 LSB on average with
0.13 LSB sigma each, the largest -0.28 and +0.27 LSB, and their difference
has 0.20 LSB sigma. The random skew of channel 2 against channel 1 at code 32
over 30 seeds is not run yet (`signoff/pending`).

Each block's shortest bench was run once at the crossed corners of
`signoff/extra/crossed.toml` (`make crossed`, extracted sampler, schematics
elsewhere, nominal devices). The results are given in the following table.

| Crossing | SNDR | fvf margin | Start-up | Vctrl step, least | Comparator offset | Gain mismatch |
|---|---|---|---|---|---|---|
| ss, 1.7 V, 85 C | 58.47 dB | 61.4 deg | 1.18 us | 4.05 mV | -0.002 mV | 0.015% |
| ff, 1.7 V, 85 C | 56.36 dB | 60.3 deg | 1.21 us | 4.05 mV | -0.002 mV | 0.007% |
| ff, 1.9 V, -40 C | 55.00 dB | 61.4 deg | 1.12 us | 4.52 mV | -0.002 mV | 0.011% |
| ss, 1.7 V, -40 C, low R and C | 55.44 dB | 58.9 deg | 1.30 us | 4.05 mV | -0.000 mV | 0.004% |
| ff, 1.9 V, 85 C, high R and C | 54.98 dB | 63.8 deg | 1.16 us | 4.52 mV | -0.004 mV | 0.015% |

Every bench that ran works at every crossing, and every row that applies
there is met. The full runs there carry the nearest Liberty delays on the slow
side (`scripts/logic_delays.py`). The noise_sampler estimate reads 14.7 to
15.7 uV at three crossings (ff, 1.7 V, 85 C; ff, 1.9 V, -40 C; ss with low R
and C), about a quarter of kT/C, and 52.5 and 46.5 uV at the other two. The
cause is not found, and the full bench adds the tt estimate at every corner.
The trim bench and the sampler's own bench were not run at the crossings.

### 2.2 Conversion error budget

At tt the converter has about 0.36 LSB rms of error beyond quantisation,
against the 0.2 LSB that the SNDR budget allows. The largest share is a
static one: the MSB and bit-7 DAC steps grow with the voltage of the plate
that switches (2.5 and 3.1 LSB/V), because the comparator input pair and the
sampling switch's drain junction load the top plate with a charge that is not
linear in its voltage. A SAR model with only these two slopes gives 55 to
56.5 dB. The sampling network alone gives 76 dB at 9.7 MHz, the comparator's
systematic offset changes by under 0.01 mV over its common-mode range, and
the vref ripple at the decisions is under 0.05 LSB rms. A reset of the
comparator tail halved the slope but made decisions go wrong in the whole
converter and was withdrawn. doc/failures.rst (section 8) gives the runs.

### 2.3 Plan budgets not yet met

These are budgets of the design plan, not limits of the specification, and
each is open:

- The trim step varies by up to 36% over the codes at tt (step ratio 1.36,
  largest to smallest) against 10% of the mean.
- The mean trim step runs from 2.06 ps (ff_hot, -40 C) to 3.60 ps (ss_cold,
  85 C) against 2.85 ps at tt, outside the plus or minus 20% band.
- The RC share of the trim sensitivity at code 0 is 0.40 at ss_cold, -40 C and
  0.32 at 85 C against 0.25.
- The Vctrl error at the sampling instant after the hold-phase recharge is
  0.36 mV at tt, 1.91 mV at ss_cold and 0.22 mV at ff_hot, against 0.3 mV
  (bench fvf, extracted sampler as load).
- The vref ripple at the comparator clock edges is 5.9 mV at tt and 8.5 mV at
  ss_cold against 1.1 mV, while every SNDR row is met.
- The bit latch and driver into the MSB DAC switch take 1.55 ns at the slow
  Liberty corner against 1.2 ns, which the flow must size.
- The gain bench takes 1.27 CPU-minutes a sample on the extracted sampler
  against 1, after 0.99 on the schematic sampler.
- The conversion error beyond quantisation is 0.36 LSB rms against 0.2 LSB,
  and the 58 dB aim for SNDR at tt on the extracted sampler is not reached
  (2.2).

### 2.4 Run time

The CI run of this release (`.ci/run` in a clean clone, 8 cores, an idle
machine) took 138 CPU-minutes (user and system) and 23.7 minutes of wall
time. An earlier run of the same design, with other runs sharing the machine,
took 158 CPU-minutes and 41.5 minutes. Each bench's CPU time at tt is given in
the following table, measured on single runs.

| Bench | CPU time at tt | Runs in the sign-off |
|---|---|---|
| trim | 3.5 min a point | 9 points |
| full | 10.0 min | 3 corners |
| gain | 1.27 min a sample | 30 samples |
| power | 7.9 min | tt |
| comp | 0.22 min a sample | 30 samples |
| fvf | 1.6 min | 3 corners |
| startup, trimdc, logic | under 0.4 min each | 3 corners, logic once |
| sampler configuration (DRC, LVS, extraction, sampler bench, fault) | 1.5 min | once |

On two cores the run should take about 72 minutes: 4 for the build, half of
the 134 CPU-minutes of benches, and the longest fault, which reruns the trim
DAC's DC bench at three corners in under a minute.

## 3 Commands

Two commands do all the set-up and work, from the project root on a machine
with the SKY130 kit under `PDK_ROOT` and the tools listed below.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists the leaf cells, draws the sampler, compiles and synthesises the logic, runs the whole converter at tt (bench `full`) and writes its output spectrum to `doc/plots/spectrum_tt.png` |
| `make test` | runs the unit tests and the RTL bench, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Records outside CI are make targets: `make full256` (256-sample spectrum to
`doc/plots/spectrum_256.png`), `make mismatch` (comparator offset at three
common modes, channel gain and offset over 30 seeds) and `make crossed`
(each block's shortest bench at the crossed corners of
`signoff/extra/crossed.toml`).

The project needs these tools on the path: xschem, Magic, ngspice (with
d_cosim and Icarus support), Icarus Verilog, Yosys and `signoff`, the
project's sign-off command, and the Python packages of `requirements.txt`.
Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off.
`SIGNOFF OPEN` means that every miss stands in `signoff/pending`, the one list
of figures not yet met and parts not yet built.

## 4 Layout of the project

| Folder | Content |
|---|---|
| `xschem/` | leaf cells and their symbols: bootsw, cdac, comparator, rstring, tapmux, fvf |
| `spice/` | levels above: sampler, channel, trimdac, almtic, and the co-simulation wrapper of the logic |
| `rtl/` | sar_ctrl, the logic of both channels, and the d_cosim wrapper |
| `layout/` | the Magic script that draws the sampler, and its plot |
| `bench/` | ngspice decks, one a bench, and the fixture that the converter benches share |
| `scripts/` | measurements and build helpers, tested in `tests/` |
| `flow/` | Yosys synthesis scripts and the generated Liberty delays of each corner |
| `signoff/` | sign-off configurations, the locked limits, the pending list, and the configurations of the records outside CI |
| `doc/` | plan review, failure log and plots |
