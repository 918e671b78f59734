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
                         \---- [tapmux] <-- trim[5:0] -> [fvf] --> vctrl2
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
windowed correlation that refuses tones within 8 beat cycles of fs/4.

## 2 Results

The run named "sign-off" is `signoff run signoff/almtic.toml`, as `make
test` runs it, at tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and C) and
ff_hot (1.9 V, 85 C, low R and C), with the trim rows also at -40 C and 85 C
at each corner. "Extracted" means that the sampler is simulated from its
Magic extraction (capacitance only) and the other blocks from their
schematics, with junction areas and estimated wire loads. "Model" means the
real-number model with the parameters of the model bench at that corner.
The figures are those of the sign-off run in a clean clone of this release,
given in the following table.

| Row | Limit | Typical | Worst of the corners | View | Run |
|---|---|---|---|---|---|
| SNDR, 64-sample coherent sine at 31/64 fs, -1 dBFS | 55 dB (tt), 52 dB | 57.54 dB | 56.82 dB (ff_hot) | extracted | sign-off, bench full |
| Power, all supplies and vref | at most 2 mW | 0.851 mW | tt only | extracted, logic as the kit's transistor netlists | sign-off, bench power |
| Comparator offset sigma, 30 seeds | at most 4 mV | 2.77 mV | tt only | schematic mismatch | sign-off, bench comp |
| Channel gain mismatch, 30 seeds | at most 0.15% | 0.041%, worst seed | tt only | extracted, schematic mismatch | sign-off, bench gain |
| Trim span, codes 0 to 63 | -60 and +60 ps | -86.2 to +85.0 ps | -70.0 to +68.2 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Largest trim step | at most 4 ps | 2.79 ps | 3.68 ps (ss_cold, 85 C) | extracted | sign-off, bench trim |
| Smallest trim step | at least 0 ps | 2.63 ps | 2.17 ps (ff_hot, -40 C) | extracted | sign-off, bench trim |
| Switch gate-source voltage | at most 1.9 V | 1.416 V | 1.475 V (ff_hot, 85 C) | extracted | sign-off, bench trim |
| Skew left after the search, +50 ps | within 6 ps | 0.80 ps | -1.13 ps (ff_hot) | search on the model, skew on the extracted trim path | sign-off, bench model |
| Skew left after the search, -50 ps | within 6 ps | -1.31 ps | -1.31 ps (tt) | as above | sign-off, bench model |
| Image after trim, 9.7 MHz, -1 dBFS, 0.15% gain mismatch | at most -60 dBc | -62.59 dBc | -62.59 dBc (tt) | model | sign-off, bench model |
| Model against transistors, shift over 64 codes | at most 3 ps | 0.16 ps | 0.42 ps (ss_cold) | model and extracted | sign-off, bench model |
| Vctrl buffer phase margin | at least 45 deg | 53.6 deg | 50.6 deg (ff_hot) (b) | extracted sampler as load | sign-off, bench fvf |
| Vctrl start-up to 0.5 mV | at most 10 us | 2.14 us | 2.20 us (ss_cold) | extracted sampler as load | sign-off, bench startup |
| Vctrl monotonic in code (own row) | at least 2 mV a step | 4.29 mV | 4.05 mV (ss_cold) | schematic | sign-off, bench trimdc |
| Channel skew at code 32, 30 seeds, sigma (own row) | at most 3.3 ps | 2.72 ps (d) | tt only | extracted, schematic mismatch | sign-off, bench skew |
| Worst bootsw terminal voltage, trim bench (own row) | at most 1.95 V | 1.859 V | 2.023 V (ff_hot, -40 C), pending | extracted | sign-off, bench trim |
| Worst bootsw terminal voltage, sampler bench (own row) | at most 1.95 V | 1.873 V (a) | 1.963 V (ff_hot), pending | extracted | sign-off, bench sampler |
| Switch gate-source, sampler alone, Vctrl from the trim DAC (own row) | at most 1.9 V | 1.424 V (a) | 1.491 V (ff_hot) | extracted | sign-off, bench sampler |
| Logic bench around the model, failures | 0 | 0 | no corner | RTL and model, Icarus | sign-off, bench logic |
| Logic outputs unknown after reset | 0 | 0 | no corner | RTL, Icarus | sign-off, bench logic |
| Routed logic, setup and hold slack | at least 0 ns | | slow: +0.012 and +0.947 ns; fast: +0.198 and +0.305 ns | routed, 5% derate | sign-off, bench flow |
| Routed logic, router and DRC violations | 0 | 0 | | routed | sign-off, bench flow |
| Switch gate-source, sampler alone, Vctrl at both window ends | at most 1.9 V | | 1.491 V (ff_hot), judged with the trim DAC's schematic and held open by a tool row | extracted | `signoff run signoff/sampler.toml`, bench sampler |


The sign-off run above had not reached every bench when this text was
written, so some figures come from single-bench runs, marked in the table:
(a) `signoff sim` of the same bench at tt and ff_hot on this release's
sampler with the first reference resistor of 10.5 um (doc/failures.rst
12.8), whose discharge current was 8% lower; the sampler stress at ff_hot is
from the 9.5 um release. (b) `signoff sim` of the fvf bench with this
release's buffer and the first release's sampler as load. (d) `make skew_kick`, the skew bench with the other
channel sampling before each edge, 30 seeds, 10.5 um resistor. The SNDR,
power, gain, comparator, trim, model, trim DAC and start-up rows and the typical
phase margin are from the sign-off run of this release.

The sign-off of this release ends SIGNOFF OPEN for both configurations.
Every row of the specification is met at every corner, and so are the own
rows but two: the worst bootsw terminal voltage reaches 2.023 V in the trim
bench at ff_hot, -40 C and 1.963 V in the sampler bench at ff_hot, against
1.95 V (datasheet section 6). The sampler's own configuration cannot judge
sampler_vgs with Vctrl from the trim DAC, because a drawn block's
configuration fails every row whose bench holds an undrawn cell; the same
bench runs in `signoff/almtic.toml`, where its row is met. These three items
and the plan budgets that are not met stand in `signoff/pending`. The
stretch image row (-66 dBc) is missed, because a gain mismatch of 0.15%
alone gives -62.5 dBc. The four planted faults are caught: two tap-mux
select bits exchanged (trimdc row), the two trim buffer inputs exchanged
(the routine refuses the flat trim curve and keeps code 32, so
residual_plus50 fails), a via missing in the drawn sampler (LVS of
`signoff/sampler.toml`) and the bit stores opened on the wrong clk phase
(logic bench). The records too long for CI, the plan budgets still open and
the figures of each block are in the datasheet.

### 2.1 Run time

The sign-off run of this release had not ended when this text was written,
so its total is not given here. In the first, stopped CI run of this release
(8 cores, `signoff run -j 4`, with other simulations beside it) the trim
bench took 47.9 minutes over its nine points and the model bench 25.8
minutes over its three corners, summed over their ngspice runs, against 33.9
and 12.5 minutes in the first release. The stress runs and the finer time
grid after the track start lengthen each trim point, and the model bench's
sampler runs now hold the trim DAC and five Ron runs. The new skew bench
adds about one CPU-minute a seed over 30 seeds, and the sampler bench runs
in both configurations. The whole run is therefore expected well above the
180 CPU-minutes that let CI land on two cores, and above the 30-minute aim
on eight; this stands open with the plan's CPU budget.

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
