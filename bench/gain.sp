Almtic channel gain mismatch from two DC levels
* ============================================================================
* gain.sp   Fine-code gain of both channels, one mismatch sample
* ============================================================================

.include $ROOT/spice/almtic.spice
.include $ROOT/bench/converter.spice
.include $ROOT/build/xspice/almtic_logic.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------

* plus and minus 0.8 of the 1.146 V differential full scale
.param level_a = {0.8 * 1.146}
.param level_b = {-0.8 * 1.146}

* ----------------------------------------------------------------------------
* Input, 50 Ohm a side, level a until 149 ns, then level b
* ----------------------------------------------------------------------------

vinp_src vinp_s 0 pwl(0 {0.6 + level_a / 2} 149n {0.6 + level_a / 2} 150n {0.6 + level_b / 2})
rinp     vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 {0.6 - level_a / 2} 149n {0.6 - level_a / 2} 150n {0.6 - level_b / 2})
rinn     vinn_s vinn 50

* ----------------------------------------------------------------------------
* Residues
* ----------------------------------------------------------------------------

* KLU and bypass for speed. A 0.5 mV local error is a quarter LSB of the
* differential residue, so the default relative tolerance serves.
.option reltol=1e-3 method=trap klu bypass=1

* The input steps while neither measured conversion runs: a step couples
* through the open switches into a converting channel and reads as a gain
* error. Channel 1 measures level a at 29.85 ns and level b at 229.85 ns,
* channel 2 level a at 79.85 ns and level b at 179.85 ns. The step at 149 ns
* falls after the last decision of channel 2 and inside a channel 1
* conversion that is not used. The residue is read 64 ns after the sampling
* edge, when the ninth DAC step has settled and before the comparator clock
* of the last decision rises.
.tran 0.25n 305n
.save v(xdut.top1p) v(xdut.top1n) v(xdut.top2p) v(xdut.top2n) v(vinp) v(vinn)

* Measures go after the run in the control block: with .meas cards in the
* deck a batch run simulates twice.
.control

* The XSPICE logic makes ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the time points. Keep the default of an analog run.
set xtrtol=7

run
meas tran top1p_a find v(xdut.top1p) at=93.85n
meas tran top1n_a find v(xdut.top1n) at=93.85n
meas tran top2p_a find v(xdut.top2p) at=143.85n
meas tran top2n_a find v(xdut.top2n) at=143.85n
meas tran top1p_b find v(xdut.top1p) at=293.85n
meas tran top1n_b find v(xdut.top1n) at=293.85n
meas tran top2p_b find v(xdut.top2p) at=243.85n
meas tran top2n_b find v(xdut.top2n) at=243.85n
meas tran inp_a find v(vinp) at=79n
meas tran inn_a find v(vinn) at=79n
meas tran inp_b find v(vinp) at=179n
meas tran inn_b find v(vinn) at=179n
eprvcd xdut.xlogic.xgates.d_valid1 xdut.xlogic.xgates.d_valid2
+ xdut.xlogic.xgates.d_code1_9 xdut.xlogic.xgates.d_code1_8 xdut.xlogic.xgates.d_code1_7 xdut.xlogic.xgates.d_code1_6
+ xdut.xlogic.xgates.d_code1_5 xdut.xlogic.xgates.d_code1_4 xdut.xlogic.xgates.d_code1_3 xdut.xlogic.xgates.d_code1_2
+ xdut.xlogic.xgates.d_code1_1 xdut.xlogic.xgates.d_code1_0
+ xdut.xlogic.xgates.d_code2_9 xdut.xlogic.xgates.d_code2_8 xdut.xlogic.xgates.d_code2_7 xdut.xlogic.xgates.d_code2_6
+ xdut.xlogic.xgates.d_code2_5 xdut.xlogic.xgates.d_code2_4 xdut.xlogic.xgates.d_code2_3 xdut.xlogic.xgates.d_code2_2
+ xdut.xlogic.xgates.d_code2_1 xdut.xlogic.xgates.d_code2_0 > codes.vcd
.endc
.end
