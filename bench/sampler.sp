* Almtic sampler: switch gate-source and device stress at both ends of the Vctrl window
* ============================================================================
* sampler.sp   Extracted sampler fed by the trim DAC, full-scale input
* ============================================================================

.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

* ----------------------------------------------------------------------------
* Supplies, trim code and trim DAC
* ----------------------------------------------------------------------------

vsupply  vdda_src 0        {vdd}
rsupply  vdda_src vdda     1
vground  vssa     0        0

vtrim0   trim0    0        0
vtrim1   trim1    0        0
vtrim2   trim2    0        0
vtrim3   trim3    0        0
vtrim4   trim4    0        0
vtrim5   trim5    0        0

* channel 1 at tap 32, channel 2 at the code that the control block sets
xcode    trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* ----------------------------------------------------------------------------
* Full-scale differential input and sampling clocks
* ----------------------------------------------------------------------------

* 2.5 MHz puts the eight tracking phases of the two channels 45 degrees apart,
* so both peaks of the input are sampled within 400 ns.
vinpsrc  vinp_src 0        sin(0.6 0.575 2.5meg 0 0 90)
vinnsrc  vinn_src 0        sin(0.6 -0.575 2.5meg 0 0 90)
rinp     vinp_src vinp     50
rinn     vinn_src vinn     50

vck1src  ck1_src  0        pulse(0 {vdd} 1n 100p 100p 24.9n 100n)
vck2src  ck2_src  0        pulse(0 {vdd} 51n 100p 100p 24.9n 100n)
rck1     ck1_src  ck1      50
rck2     ck2_src  ck2      50

* ----------------------------------------------------------------------------
* Sampler and its loads
* ----------------------------------------------------------------------------

xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda vssa sampler

* One MIM of the DAC's top-plate capacitance on each output, 1.38 pF (512
* units of 1 x 1 um), in place of the cdac cell that this configuration
* does not hold.
xload1p  top1p    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1
xload1n  top1n    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1
xload2p  top2p    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1
xload2n  top2n    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1

* The top plates float in hold. 1 TOhm to 0.6 V gives the operating point a
* level for them and is invisible in a 400 ns run.
vbleed   bleed    0        0.6
rbleed1p top1p    bleed    1e12
rbleed1n top1n    bleed    1e12
rbleed2p top2p    bleed    1e12
rbleed2n top2n    bleed    1e12

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* As in the trim bench, one cold operating point seeds the buffers' amplifier
* nodes, so that the two runs start without gmin stepping.
.param ns_am1   = 1.0   ns_o11   = 1.0   ns_x1    = 0.75  ns_tail1 = 0.5
.param ns_am2   = 1.0   ns_o12   = 1.0   ns_x2    = 0.75  ns_tail2 = 0.5
.param nf_am1   = 0     nf_o11   = 0     nf_x1    = 0     nf_tail1 = 0
.param nf_am2   = 0     nf_o12   = 0     nf_x2    = 0     nf_tail2 = 0
.nodeset v(xtrim.xbuf1.am)={ns_am1+nf_am1} v(xtrim.xbuf1.o1)={ns_o11+nf_o11}
+ v(xtrim.xbuf1.x)={ns_x1+nf_x1} v(xtrim.xbuf1.tail)={ns_tail1+nf_tail1}
.nodeset v(xtrim.xbuf2.am)={ns_am2+nf_am2} v(xtrim.xbuf2.o1)={ns_o12+nf_o12}
+ v(xtrim.xbuf2.x)={ns_x2+nf_x2} v(xtrim.xbuf2.tail)={ns_tail2+nf_tail2}

.control
op
let am1 = v(xtrim.xbuf1.am)
let o11 = v(xtrim.xbuf1.o1)
let x1 = v(xtrim.xbuf1.x)
let tail1 = v(xtrim.xbuf1.tail)
let am2 = v(xtrim.xbuf2.am)
let o12 = v(xtrim.xbuf2.o1)
let x2 = v(xtrim.xbuf2.x)
let tail2 = v(xtrim.xbuf2.tail)
foreach node am1 o11 x1 tail1 am2 o12 x2 tail2
  let coarse = floor($node*1e4)/1e4
  let fine = $node - coarse
  alterparam ns_$node = $&coarse
  alterparam nf_$node = $&fine
end
reset
destroy all

* Every node is saved, so that scripts/device_stress.py finds each device of
* the switch's netlist in the rawfiles.
save all

* ----------------------------------------------------------------------------
* Both ends of the Vctrl window
* ----------------------------------------------------------------------------

* code 0 sets every trim bit low, code 63 every bit high
let logic = @vsupply[dc]
let worst = 0
foreach code 0 63
  let level = logic*$code/63
  let bit = 0
  while bit < 6
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  tran 0.1n 400n 0 1n
  write stress_code{$code}.raw

  * gate minus the lower of the switch's two sides
  let low1p = (v(vinp) + v(top1p) - abs(v(vinp) - v(top1p)))/2
  let low2p = (v(vinp) + v(top2p) - abs(v(vinp) - v(top2p)))/2
  let low1n = (v(vinn) + v(top1n) - abs(v(vinn) - v(top1n)))/2
  let low2n = (v(vinn) + v(top2n) - abs(v(vinn) - v(top2n)))/2
  let gs1p = vecmax(v(xsampler.xs1p.g) - low1p)
  let gs2p = vecmax(v(xsampler.xs2p.g) - low2p)
  let gs1n = vecmax(v(xsampler.xs1n.g) - low1n)
  let gs2n = vecmax(v(xsampler.xs2n.g) - low2n)
  let vc1 = v(vctrl1)[0]
  let vc2 = v(vctrl2)[0]
  echo "vgs at code $code, vctrl1 $&vc1, vctrl2 $&vc2: $&gs1p $&gs2p $&gs2n $&gs1n"
  foreach switch gs1p gs2p gs2n gs1n
    if $switch > worst
      let worst = $switch
    end
  end
  destroy all
end
echo "vgs_max_v = $&worst"
rusage everything
.endc
.end
