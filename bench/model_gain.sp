Almtic model bench: gain and offset of one channel's blocks
* ============================================================================
* model_gain.sp   Fine-code gain of channel 1 alone, model bench
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/channel.spice
.include $ROOT/build/xspice/almtic_logic.spice

* tap voltage of this run, written by the model bench
.include taps.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdda_src vdda_s 0      {vdd}
rdda     vdda_s vdda   1
vccd_src vccd_s 0      {vdd}
rccd     vccd_s vccd   1
rssa     vssa   0      1
rssd     vssd   0      1
vref_src vref_s 0      {vref}
rref     vref_s vref   10
xcref    vref   vssa   sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

* ----------------------------------------------------------------------------
* Clocks, 50 Ohm and 100 ps edges
* ----------------------------------------------------------------------------

* ck1 falls at 29.85 ns and 129.85 ns; ck2 stays low, so channel 2 holds
vclk_src clk_s  0      pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
rclk     clk_s  clk    50
vck1_src ck1_s  0      pulse(0 {vdd} 4.8n 100p 100p 24.9n 100n)
rck1     ck1_s  ck1    50
vck2_src ck2_s  0      0
rck2     ck2_s  ck2    50
vrst_src rst_s  0      pwl(0 0 10n 0 10.1n {vdd})
rrst     rst_s  rst_n  50
vlow_src low_s  0      0
rlow     low_s  low    50

* ----------------------------------------------------------------------------
* Levels, 50 Ohm a side, level a until 100 ns, then level b
* ----------------------------------------------------------------------------

* plus and minus 0.8 of the 1.146 V differential full scale
.param level_a = {0.8 * 1.146}
.param level_b = {-0.8 * 1.146}

vinp_src vinp_s 0 pwl(0 {0.6 + level_a / 2} 100n {0.6 + level_a / 2} 101n {0.6 + level_b / 2})
rinp     vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 {0.6 - level_a / 2} 100n {0.6 - level_a / 2} 101n {0.6 - level_b / 2})
rinn     vinn_s vinn 50

* ----------------------------------------------------------------------------
* Channel 1 blocks
* ----------------------------------------------------------------------------

* one Vctrl buffer at the mid-tap serves both lines, as channel 2 never tracks
vtap     tap    0      {ref_tap}
xbuf     tap    vctrl  vdda   vssa   fvf

xsampler vinp vinn ck1 ck2 vctrl vctrl top1p top1n top2p top2n vdda vssa sampler

xch1 top1p top1n
+ dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+ dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0
+ comp_clk1 dec1pb dec1nb vref vdda vssa channel

* channel 2's top plates float in hold, held near 0.6 V for the operating point
vbleed   bleed  0      0.6
rbleed2p top2p  bleed  1e12
rbleed2n top2n  bleed  1e12

* channel 2's decision inputs rest high, as in the comparator's reset
xlogic clk rst_n ck1 ck2
+ low low low low low low low
+ dec1pb dec1nb vccd vccd comp_clk1 comp_clk2
+ dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+ dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0
+ dac2_p_8 dac2_p_7 dac2_p_6 dac2_p_5 dac2_p_4 dac2_p_3 dac2_p_2 dac2_p_1 dac2_p_0
+ dac2_n_8 dac2_n_7 dac2_n_6 dac2_n_5 dac2_n_4 dac2_n_3 dac2_n_2 dac2_n_1 dac2_n_0
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_9 code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ valid1 valid2
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch
+ vccd vssd almtic_logic

* ----------------------------------------------------------------------------
* Residues
* ----------------------------------------------------------------------------

* as in the gain bench
.option reltol=1e-3 method=trap klu bypass=1

* The residue is read 64 ns after each sampling edge, when the ninth DAC step
* has settled and before the comparator clock of the last decision rises. The
* input steps after the first residue is read and before the switch tracks.
.tran 0.25n 205n
.save v(top1p) v(top1n) v(vinp) v(vinn)

.control
set xtrtol=7
run
meas tran top1p_a find v(top1p) at=93.85n
meas tran top1n_a find v(top1n) at=93.85n
meas tran top1p_b find v(top1p) at=193.85n
meas tran top1n_b find v(top1n) at=193.85n
meas tran inp_a find v(vinp) at=29n
meas tran inn_a find v(vinn) at=29n
meas tran inp_b find v(vinp) at=129n
meas tran inn_b find v(vinn) at=129n
eprvcd xlogic.xgates.d_valid1
+ xlogic.xgates.d_code1_9 xlogic.xgates.d_code1_8 xlogic.xgates.d_code1_7 xlogic.xgates.d_code1_6
+ xlogic.xgates.d_code1_5 xlogic.xgates.d_code1_4 xlogic.xgates.d_code1_3 xlogic.xgates.d_code1_2
+ xlogic.xgates.d_code1_1 xlogic.xgates.d_code1_0 > codes.vcd
rusage everything
.endc
.end
