Vctrl buffer loop gain and headroom in its boost-capacitor loads
* ============================================================================
* fvf.sp   Vctrl buffer phase margin and saturation margins
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

.param tstep  = 0.3u
.param tclock = 2.6u
.param tstop  = 3.05u

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvdd    vdd_src    0      {vdd}
Rvdd    vdd_src    vdda   1
Vvref   vref_src   0      {vref}
Rvref   vref_src   vref   10

* ----------------------------------------------------------------------------
* Trim code, sampling clocks and inputs
* ----------------------------------------------------------------------------

* The control block sets the code for the operating points. In the transient
* every bit steps from 0 to 1 at tstep, from code 0 to code 63.
Vtrim0  trim0_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim0  trim0_src  trim0  50
Vtrim1  trim1_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim1  trim1_src  trim1  50
Vtrim2  trim2_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim2  trim2_src  trim2  50
Vtrim3  trim3_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim3  trim3_src  trim3  50
Vtrim4  trim4_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim4  trim4_src  trim4  50
Vtrim5  trim5_src  0      DC 0 PWL(0 0 {tstep} 0 {tstep+100p} {vdd})
Rtrim5  trim5_src  trim5  50

* Clocks start low, so the operating points are the hold phase with every
* boost capacitor on its Vctrl line. In the transient the code step settles
* with the clocks still low, and channel 2 starts sampling at tclock.
Vck1    ck1_src    0      0
Rck1    ck1_src    ck1    50
Vck2    ck2_src    0      PULSE(0 {vdd} {tclock} 100p 100p 24.9n 100n)
Rck2    ck2_src    ck2    50

Vinp    inp_src    0      0.6
Rinp    inp_src    vinp   50
Vinn    inn_src    0      0.6
Rinn    inn_src    vinn   50

* ----------------------------------------------------------------------------
* Trim DAC with both channels' switches and DACs as loads
* ----------------------------------------------------------------------------

xcode   trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+       rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
Xdut    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+       rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda 0 trimdac

Xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda 0 sampler
Xdac1p  top1p 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac1n  top1n 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac2p  top2p 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac2n  top2n 0 0 0 0 0 0 0 0 0 vref 0                             cdac

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------

* Middlebrook voltage injection across the 2 kOhm sense resistor RS of the
* channel 2 buffer. A floating AC current i across RS is a series source of
* i x RS, and the DC operating point is untouched. The return side (vctrl2)
* drives RS at a low impedance into an amplifier gate, so -v(vctrl2)/v(fb) is
* the loop gain. Above about 300 MHz the gate capacitance against RS lifts
* that ratio, so the sweep stops at 200 MHz.
Iinj    vctrl2     xdut.xbuf2.fb   DC 0 AC 0.5m

* The follower loop (x through M2 and M1 back to x) breaks the same way
* across RG, the 2 kOhm gate resistor of M2. Node x is a high impedance, so
* a voltage injection alone is not enough: a second run injects a current
* into x, and the post script combines both ratios.
Iinner  xdut.xbuf2.x   xdut.xbuf2.xg   DC 0 AC 0
Iinto   0              xdut.xbuf2.x    DC 0 AC 0

* In those two runs alone, 1 F on g1 holds the amplifier output still and so
* opens the outer loop, which otherwise sets the DC of the follower loop.
Cfreeze xdut.xbuf2.g1  0               1e-18

.csparam tstep  = {tstep}
.csparam tclock = {tclock}
.csparam tstop  = {tstop}

.control
save v(vctrl1) v(vctrl2) v(xdut.xbuf2.fb) v(xdut.tap1) v(xdut.tap2)
+ v(xdut.xbuf2.x) v(xdut.xbuf2.xg)
let high = @vvdd[dc]

* Both loops at codes 0 and 63, with the boost capacitors on vctrl2 (hold,
* ck2 low) and off it (track, ck2 high)
foreach track 0 1
  set state = hold
  if $track = 1
    set state = track
    alter vck2 pulse = [ $&high $&high 0 100p 100p 1 2 ]
  end
  foreach code 0 63
    let level = high * {$code} / 63
    alter vtrim0 dc = level
    alter vtrim1 dc = level
    alter vtrim2 dc = level
    alter vtrim3 dc = level
    alter vtrim4 dc = level
    alter vtrim5 dc = level
    op
    if $track = 0
      * headroom: |vds| - |vdsat| of every amplifier and follower device
      let sat = vector(10)
      let sat[0] = abs(@m.xdut.xbuf2.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf2.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let sat[1] = abs(@m.xdut.xbuf2.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbuf2.xm2.msky130_fd_pr__pfet_01v8[vdsat])
      let sat[2] = @m.xdut.xbuf2.xmx.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf2.xmx.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[3] = @m.xdut.xbuf2.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[4] = @m.xdut.xbuf2.xma1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf2.xma1.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[5] = @m.xdut.xbuf2.xma2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf2.xma2.msky130_fd_pr__nfet_01v8[vdsat]
      let sat[6] = abs(@m.xdut.xbuf2.xma3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf2.xma3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let sat[7] = abs(@m.xdut.xbuf2.xma4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf2.xma4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let sat[8] = abs(@m.xdut.xbuf2.xma5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbuf2.xma5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      let sat[9] = @m.xdut.xbuf2.xma6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf2.xma6.msky130_fd_pr__nfet_01v8[vdsat]
      let worst = vecmin(sat)
      let error = 1000 * (v(vctrl2) - v(xdut.tap2))
      let one = sat[0]
      echo "sat_m1_code{$code}_v = $&one"
      let one = sat[1]
      echo "sat_m2_code{$code}_v = $&one"
      let one = sat[2]
      echo "sat_mx_code{$code}_v = $&one"
      let one = sat[3]
      echo "sat_mt_code{$code}_v = $&one"
      let one = sat[4]
      echo "sat_ma1_code{$code}_v = $&one"
      let one = sat[5]
      echo "sat_ma2_code{$code}_v = $&one"
      let one = sat[6]
      echo "sat_ma3_code{$code}_v = $&one"
      let one = sat[7]
      echo "sat_ma4_code{$code}_v = $&one"
      let one = sat[8]
      echo "sat_ma5_code{$code}_v = $&one"
      let one = sat[9]
      echo "sat_ma6_code{$code}_v = $&one"
      echo "sat_min_code{$code}_v = $&worst"
      echo "vctrl2_code{$code}_v = $&v(vctrl2)"
      echo "offset_code{$code}_mv = $&error"
    end

    * RG at this temperature from a DC current through it, since the
    * resistance parameter of the model is the one at its nominal temperature
    alter @iinner[dc] = 100u
    op
    let rg = (v(xdut.xbuf2.xg) - v(xdut.xbuf2.x)) / 100u
    set rg_ohm = "$&rg"
    alter @iinner[dc] = 0
    op

    * outer loop, across RS
    alter @iinj[acmag] = 0.5m
    alter @iinner[acmag] = 0
    alter @iinto[acmag] = 0
    ac dec 20 100 200meg
    let loop = -v(vctrl2) / v(xdut.xbuf2.fb)
    wrdata fvf_loop_{$state}_code{$code}.dat loop
    destroy all

    * follower loop, across RG: a voltage and then a current injection
    alter @iinj[acmag] = 0
    alter @iinner[acmag] = 0.5m
    alter @cfreeze[capacitance] = 1
    ac dec 20 100 2g
    let drive = v(xdut.xbuf2.x)
    let tv = -drive / (drive + 0.5m * $rg_ohm)
    wrdata fvf_vinj_{$state}_code{$code}.dat tv
    destroy all
    alter @iinner[acmag] = 0
    alter @iinto[acmag] = 0.5m
    ac dec 20 100 2g
    let forward = (v(xdut.xbuf2.x) - v(xdut.xbuf2.xg)) / $rg_ohm
    let ti = (0.5m - forward) / forward
    wrdata fvf_iinj_{$state}_code{$code}.dat ti
    destroy all
    alter @iinto[acmag] = 0
    alter @cfreeze[capacitance] = 1e-18
  end
end
alter vck2 pulse = [ 0 $&high $&tclock 100p 100p 24.9n 100n ]

* Code step, then hold-phase recharge at code 63. A boost capacitor leaves
* its line when the track phase starts, so vctrl2 is read 0.3 ns before ck2
* rises for the fourth time; the periodic state settles within one cycle.
* The 1 ns step limit resolves the recharge tail at that instant.
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter vtrim5 dc = 0
tran 1n $&tstop 0 1n

let at = tstep + 2u
meas tran step_2us_v find v(vctrl2) at=$&at
let at = tclock - 5n
meas tran static_code63_v find v(vctrl2) at=$&at
meas tran tap_static_v find v(xdut.tap2) at=$&at

* step settling to 0.3 mV, before the clocks start
let away = abs(v(vctrl2) - static_code63_v) * (time lt at)
meas tran step_end_s when away=0.3m cross=last
let settle = 1e6 * (step_end_s - tstep)
let at = tclock + 4 * 100n - 0.3n
meas tran hold_code63_v find v(vctrl2) at=$&at
meas tran tap_code63_v find v(xdut.tap2) at=$&at
let from = at - 100n
meas tran low_code63_v min v(vctrl2) from=$&from to=$&at

let step = 1000 * (step_2us_v - static_code63_v)
let static = 1000 * (static_code63_v - tap_static_v)
let recharge = 1000 * (hold_code63_v - tap_code63_v)
let dip = 1000 * (hold_code63_v - low_code63_v)
echo "step_settle_us = $&settle"
echo "step_error_2us_mv = $&step"
echo "static_error_code63_mv = $&static"
echo "recharge_error_code63_mv = $&recharge"
echo "recharge_dip_code63_mv = $&dip"
.endc

.end
