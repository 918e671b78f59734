Almtic whole converter, 64-sample coherent sine
* ============================================================================
* full.sp   Whole converter SNDR at mid-code, no bench skew
* ============================================================================

.include $ROOT/spice/almtic.spice
.include $ROOT/bench/converter.spice
.include $ROOT/build/xspice/almtic_logic.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 31/64 of 20 MS/s at -1 dBFS of the 1.146 V differential full scale. A
* longer record (samples = 256, make full256) puts the tone in bin 124.
.param samples   = 64
.param fin       = {31 / 64 * 20e6}
.param amplitude = {1.146 * 10 ** (-1 / 20) / 2}
.param phase     = 11.25

* Thermal noise, added at the source: sampler kT/C and comparator noise from
* the noise_sampler and noise_comp benches at tt, in quadrature, as one
* differential value that changes 25 ns away from every sampling instant.
.param sampler_noise    = 47.5u
.param comparator_noise = 178.6u
.param noise_sigma      = {sqrt(2 * sampler_noise ** 2 + comparator_noise ** 2)}

* ----------------------------------------------------------------------------
* Input, 50 Ohm a side
* ----------------------------------------------------------------------------

vinp_src vinp_s 0 sin(0.6 {amplitude} {fin} 0 0 {phase})
vnoise   vinp_n vinp_s dc 0 trrandom(2 50n 5n {noise_sigma} 0)
rinp     vinp_n vinp 50
vinn_src vinn_s 0 sin(0.6 {-amplitude} {fin} 0 0 {phase})
rinn     vinn_s vinn 50

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* KLU and bypass for speed. A 0.5 mV local error is a quarter LSB of the
* differential residue, so the default relative tolerance serves.
.option reltol=1e-3 method=trap klu bypass=1

* One warm-up conversion a channel, then samples / 2 each: samples at
* 129.85 ns plus n 50 ns, the last result 10 ns before the end.
.tran 0.5n {160n + samples * 50n}
.save v(vref) v(xdut.top1p) v(xdut.top1n) v(xdut.top2p) v(xdut.top2n)
+ v(xdut.comp_clk1) v(xdut.comp_clk2)

.control

* The XSPICE logic makes ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the time points. Keep the default of an analog run.
set xtrtol=7

run
wrdata analog.txt v(vref) v(xdut.top1p) v(xdut.top1n) v(xdut.top2p) v(xdut.top2n)
+ v(xdut.comp_clk1) v(xdut.comp_clk2)
eprvcd xdut.xlogic.xgates.d_valid1 xdut.xlogic.xgates.d_valid2
+ xdut.xlogic.xgates.d_code1_9 xdut.xlogic.xgates.d_code1_8 xdut.xlogic.xgates.d_code1_7 xdut.xlogic.xgates.d_code1_6
+ xdut.xlogic.xgates.d_code1_5 xdut.xlogic.xgates.d_code1_4 xdut.xlogic.xgates.d_code1_3 xdut.xlogic.xgates.d_code1_2
+ xdut.xlogic.xgates.d_code1_1 xdut.xlogic.xgates.d_code1_0
+ xdut.xlogic.xgates.d_code2_9 xdut.xlogic.xgates.d_code2_8 xdut.xlogic.xgates.d_code2_7 xdut.xlogic.xgates.d_code2_6
+ xdut.xlogic.xgates.d_code2_5 xdut.xlogic.xgates.d_code2_4 xdut.xlogic.xgates.d_code2_3 xdut.xlogic.xgates.d_code2_2
+ xdut.xlogic.xgates.d_code2_1 xdut.xlogic.xgates.d_code2_0 > codes.vcd
.endc
.end
