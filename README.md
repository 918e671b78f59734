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
and the logic is SystemVerilog in `rtl/`. The sampler is drawn in Magic by
`layout/sampler.tcl`, and every converter and trim bench simulates its
extraction. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the
pins, the electrical characteristics over the corners, the conversion
timing and the trim procedure.

```
              vinp, vinn (shared, mirrored routing)
                 |                         |
  ck1 --> [sampler: bootsw x2, ch 1]  [sampler: bootsw x2, ch 2] <-- ck2
                 |  vctrl1                 |  vctrl2
          [cdac p, n] -> [comparator] [cdac p, n] -> [comparator]
                 ^            |             ^            |
                 +-[sar_ctrl]-+             +-[sar_ctrl]-+
                        |                          |
                        +---[trim register, stream]---> dout, dvalid, dch
  vdda -- [rstring, 64 taps] -- tap 32 ---------------> [fvf] --> vctrl1
                         \---- [tapmux] <-- row, column -> [fvf] --> vctrl2
```

Each comparator decision reaches its DAC driver through a set-reset store
of three NAND gates, opened in the cycle of that comparison, so the bit loop
does not wait for a clock edge. A set also clears the other side's store, so
a glitch of the losing decision near metastability is undone by the winner.
The stores clear and the bottom plates return to vref on the rising edge of
cycle 12, while the sampling switch is still open.

Each bootsw discharges its gate through a mirror of one DC reference, dref,
which sits at the centre of the sampler and serves all four switches, so its
own error moves both channels alike. The discharge starts three clock stages
after the gate pull-up has turned off the boost path, and each bootsw holds
an off copy of its switch from the other input, which turns the drawn
switch's hold-mode feedthrough (about 14.5 fF) into common mode. The
real-number model in `model/` gives each channel a gain, an offset, a noise
and a sampling instant taken from block runs at the same corner, and the
production trim routine in `model/trim_search.sv` runs against it with a
windowed correlation that refuses tones within 8 beat cycles of fs/4 and
tones whose codes repeat within a block.

## 2 Results

The run named "sign-off" is `signoff run signoff/almtic.toml`, as `make
test` runs it, at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and
ff_hot (1.9 V, 85 C, low R and C), with the trim rows also at -40 C and 85 C
at each corner. "Extracted" means that the sampler is simulated from its
Magic extraction (capacitance only) and the other blocks from their
schematics, with junction areas and estimated wire loads, apart from the
synthesised logic of the power bench (power row). "Model" means the
real-number model with the parameters of the model bench at that corner.
The figures are those of the sign-off run in a clean clone of this release,
given in the following table.

| Row | Limit | Typical | Worst of the corners | View | Run |
|---|---|---|---|---|---|
| SNDR, 64-sample coherent sine at 31/64 fs, -1 dBFS | 55 dB (tt), 52 dB | 56.59 dB | 56.05 dB (ff_hot) | extracted | sign-off, bench full |
| Power, all supplies and vref | at most 2 mW | 0.888 mW | tt only | extracted, logic as the kit's schematic cell netlists, without junction or wiring capacitance, so the logic's share is a low estimate | sign-off, bench power |
| Comparator offset sigma, 30 seeds | at most 4 mV | 2.77 mV | tt only | schematic mismatch | sign-off, bench comp |
| Channel gain mismatch, 30 seeds | at most 0.15% | 0.049%, worst seed | tt only | extracted, schematic mismatch | sign-off, bench gain |
| Trim span, codes 0 to 63 | -60 and +60 ps | -83.2 to +81.8 ps | -67.5 to +65.8 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Largest trim step | at most 4 ps | 2.67 ps | 3.50 ps (ss_cold, 85 C) | extracted | sign-off, bench trim |
| Smallest trim step | at least 0 ps | 2.53 ps | 2.09 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Switch gate-source voltage | at most 1.9 V | 1.416 V | 1.475 V (ff_hot, 85 C) | extracted | sign-off, bench trim |
| Skew left after the search, +50 ps | within 6 ps | -0.12 ps | -1.16 ps (ss_cold) | search on the model, skew on the extracted trim path | sign-off, bench model |
| Skew left after the search, -50 ps | within 6 ps | -0.46 ps | -2.44 ps (ss_cold) | as above | sign-off, bench model |
| Image after trim, 9.7 MHz, -1 dBFS, 0.15% gain mismatch | at most -60 dBc | -62.61 dBc | -62.61 dBc (tt) | model | sign-off, bench model |
| Model against transistors, shift over 64 codes | at most 3 ps | 0.11 ps | 0.26 ps (ss_cold) | model and extracted | sign-off, bench model |
| Vctrl buffer phase margin | at least 45 deg | 56.4 deg | 52.7 deg (ff_hot) | extracted sampler as load | sign-off, bench fvf |
| Vctrl start-up to 0.5 mV | at most 10 us | 1.91 us | 2.16 us (ss_cold) | extracted sampler as load | sign-off, bench startup |
| Vctrl monotonic in code (own row) | at least 2 mV a step | 4.29 mV | 4.05 mV (ss_cold) | schematic | sign-off, bench trimdc |
| Channel skew at code 32, 30 seeds, sigma (own row) | at most 3.3 ps | 2.56 ps | tt only | extracted, schematic mismatch | sign-off, bench skew |
| Worst bootsw terminal voltage, trim bench (own row) | at most 1.95 V | 1.876 V | 2.032 V (ff_hot, -40 C), pending | extracted | sign-off, bench trim |
| Worst bootsw terminal voltage, sampler bench (own row) | at most 1.95 V | 1.873 V | 1.963 V (ff_hot), pending | extracted | sign-off, bench sampler |
| Switch gate-source, sampler alone, Vctrl from the trim DAC (own row) | at most 1.9 V | 1.424 V | 1.491 V (ff_hot) | extracted | sign-off, bench sampler |
| Logic bench around the model, failures | 0 | 0 | no corner | RTL and model, Icarus | sign-off, bench logic |
| Logic outputs unknown after reset | 0 | 0 | no corner | RTL, Icarus | sign-off, bench logic |
| Routed logic, setup and hold slack | at least 0 ns | | slow: +0.014 and +0.715 ns; fast: +0.202 and +0.317 ns | routed, 5% derate | sign-off, bench flow |
| Routed logic, router and DRC violations | 0 | 0 | | routed | sign-off, bench flow |
| Switch gate-source, sampler alone, Vctrl at both window ends | at most 1.9 V | | 1.491 V (ff_hot), judged with the trim DAC's schematic and held open by a tool row | extracted | `signoff run signoff/sampler.toml`, bench sampler |

The trim rows are judged at -40 C and 85 C at each corner, and the
gate-source row at each corner's own temperature; the trim bench runs all
nine points, so the typical column gives the tt point at 27 C. The own row
on the bootsw terminal voltage in the trim bench is judged at the six
temperature points of the trim rows; the tt run at 27 C reads 1.876 V.

The sign-off of this release ends SIGNOFF OPEN for both configurations.
Every row of the specification is met at every corner, and so are the own
rows but two: the worst bootsw terminal voltage reaches 2.032 V in the trim
bench at ff_hot, -40 C and 1.963 V in the sampler bench at ff_hot, against
1.95 V (datasheet section 6). The sampler's own configuration cannot judge
sampler_vgs with Vctrl from the trim DAC, because a drawn block's
configuration fails every row whose bench holds an undrawn cell; the same
bench runs in `signoff/almtic.toml`, where its row is met. These three items
and the plan budgets that are not met stand in `signoff/pending`. The
stretch image row (-66 dBc) is missed, because a gain mismatch of 0.15%
alone gives -62.5 dBc. The four planted faults are caught: two tap-mux
column lines exchanged (trimdc row), the two trim buffer inputs exchanged
(the model's instant is flat, the routine keeps code 32, and
residual_plus50 fails), a via missing in the drawn sampler (LVS of
`signoff/sampler.toml`) and the bit stores opened on the wrong clk phase
(logic bench). The records too long for CI, the plan budgets still open and
the figures of each block are in the datasheet.

### 2.1 Run time

The CI run of this release in a clean clone (8 cores, empty HOME, `.ci/run`
under `/usr/bin/time`, `signoff run -j 4`) took 21.8 minutes of wall time
and 65.4 CPU-minutes (user plus system), within the plan's 180 CPU-minutes
and the 30-minute aim. Two earlier CI runs, of the benches as they stood
before the routine's periodic check, on another machine of the same kind,
took 57.0 and 58.9 minutes and 181.8 and 179.6 CPU-minutes with the same
figures, so the budget stays open in `signoff/pending` until it holds with
margin on a loaded host. The CPU time of each bench, summed over its runs
from a sample of every process every second (61.7 of the 65.4 minutes; the
short processes are not all in it), is given below with that of the two
earlier runs.

| Bench | Runs | CPU-minutes | earlier runs |
|---|---|---|---|
| full | 3 corners | 9.4 | 34.4, 32.8 |
| trim | 9 points | 10.5 | 33.8, 37.8 |
| gain | 30 seeds | 9.1 | 30.7, 24.7 |
| model and its trim-buffer fault | 3 corners each | 11.1 | 26.9, 29.5 |
| skew | 30 seeds | 4.0 | 10.2, 8.9 |
| power | tt | 4.0 | 9.1, 9.1 |
| comp | 30 seeds | 3.1 | 6.7, 5.9 |
| fvf | 3 corners | 1.7 | 6.4, 5.0 |
| sampler, both configurations | 3 corners each | 1.8 | 4.9, 5.9 |
| flow | slow and fast Liberty | 1.6 | 4.0, 4.5 |
| routine cases, RTL and logic benches, startup, trimdc, tap-mux and logic faults | | 4.1 | 4.9, 5.0 |

The CPU time of a run moves with the machine's load: one gain seed run
alone took 42 CPU-seconds at one hour and 69 at another in the earlier
runs' setting, and within the same few minutes 42 alone, 57 to 59 each with
three at once and 69 to 70 each with four; in this run the 30 gain seeds
took 18 CPU-seconds each on average. Sign-off runs the trim bench at nine
points, of which two repeat a corner's own temperature (ss_cold at -40 C,
ff_hot at 85 C). The wall time is the spec check (13.4 minutes), whose
longest single runs are the full bench's corners and the power bench, then
the planted faults (5.0 minutes), where the model bench's three corners run
one after another on one core.

## 3 Commands

Two commands do all the set-up and work, from the project root on a machine
with the SKY130 kit under `PDK_ROOT` and the tools listed below.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, netlists the leaf cells, draws the sampler, compiles and synthesises the logic, runs the whole converter at tt (bench `full`) and writes its output spectrum to `doc/plots/spectrum_tt.png` |
| `make test` | runs the unit tests, the RTL bench and the trim routine's cases, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Records outside CI are make targets, given in the following table.

| Target | Record |
|---|---|
| `make full256` | 256-sample spectrum at tt, transistors, to `doc/plots/spectrum_256.png` |
| `make mismatch` | comparator offset at three common modes, channel gain and offset over 30 seeds |
| `make skew32` | channel 2 against channel 1 at code 32 over 30 seeds, the sign-off's skew bench |
| `make skew_kick` | the same with the other channel sampling a flat input 50 ns before each measured edge |
| `make skew_groups` | the same 30 seeds with the mismatch of one device group at a time, and the share of each |
| `make floating` | comparator offset over 30 seeds behind the extracted sampler with its top plates floating |
| `make crossed` | each block's shortest bench at the crossed corners of `signoff/extra/crossed.toml` |
| `make density CORNER=tt` | INL and DNL of the model by code density, to `doc/plots/model_density.png`, with the parameters of a model bench run at that corner (`MODEL_RUN=` names the run's folder, by default the sign-off run's) |
| `make model_spectrum CORNER=tt` | long spectrum of the model with the code that the routine finds at +50 ps, parameters as for `make density` |
| `make routed` | the OpenROAD flow and the routed delays of each corner, to `flow/routed_delays.toml` and `flow/logic_delays.toml` |
| `make plots` | the trim curves and the model against the transistors, from the sign-off run |

The project needs these tools on the path: xschem, Magic, ngspice (with
d_cosim and Icarus support), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout and `signoff`, the
project's sign-off command, and the Python packages of `requirements.txt`.
Only `SIGNOFF PASS`, the last line of a `signoff run`, is signed off.
`SIGNOFF OPEN` means that every miss stands in `signoff/pending`, the one list
of figures not yet met and parts not yet built.

`flow/routed_delays.toml` is generated by `make routed` and committed,
because the converter benches read it and the flow takes 4 CPU-minutes.
Nothing checks that it is current, so it must be made again after a change
of the logic.

## 4 Layout of the project

| Folder | Content |
|---|---|
| `xschem/` | leaf cells and their symbols: bootsw, dref, cdac, comparator, rstring, tapmux, fvf |
| `spice/` | levels above: sampler, channel, trimdac, almtic, and the co-simulation wrapper of the logic |
| `rtl/` | sar_ctrl, the logic of both channels with the trim register and stream, and the d_cosim wrapper |
| `model/` | the real-number model, the production trim routine and the tops that run them |
| `layout/` | the Magic script that draws the sampler, and its plot |
| `bench/` | ngspice decks, one a bench, the fixtures they share, and the command benches of the logic, the flow and the model |
| `scripts/` | measurements and build helpers, tested in `tests/` |
| `flow/` | Yosys synthesis, the OpenROAD flow settings and constraints, and the generated delays of each corner |
| `signoff/` | sign-off configurations, the locked limits, the pending list, and the configurations of the records outside CI |
| `doc/` | datasheet, plan review, failure log and plots |
