* Almtic sampler: switch gate-source at both ends of the Vctrl window
* ============================================================================
* sampler.sp   Largest switch gate-source, extracted sampler alone
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and Vctrl
* ----------------------------------------------------------------------------

vsupply  vdda_src 0        {vdd}
rsupply  vdda_src vdda     1
vground  vssa     0        0

* Vctrl from the supply through 1 kOhm, as the trim DAC's buffers are not
* part of this configuration. The control block sets both ends of the window.
vctrl1src vctrl1_src 0     {0.68*vdd}
vctrl2src vctrl2_src 0     {0.68*vdd}
rctrl1   vctrl1_src vctrl1 1k
rctrl2   vctrl2_src vctrl2 1k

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

.control
save v(vinp) v(vinn) v(top1p) v(top1n) v(top2p) v(top2n)
+ v(xsampler.xs1p.g) v(xsampler.xs1n.g) v(xsampler.xs2p.g) v(xsampler.xs2n.g)

* ----------------------------------------------------------------------------
* Both ends of the Vctrl window
* ----------------------------------------------------------------------------

let logic = @vsupply[dc]
let worst = 0
foreach share 0.68 0.83
  let level = $share*logic
  alter vctrl1src dc = $&level
  alter vctrl2src dc = $&level
  tran 0.1n 400n 0 1n

  * gate minus the lower of the switch's two sides
  let low1p = (v(vinp) + v(top1p) - abs(v(vinp) - v(top1p)))/2
  let low2p = (v(vinp) + v(top2p) - abs(v(vinp) - v(top2p)))/2
  let low1n = (v(vinn) + v(top1n) - abs(v(vinn) - v(top1n)))/2
  let low2n = (v(vinn) + v(top2n) - abs(v(vinn) - v(top2n)))/2
  let gs1p = vecmax(v(xsampler.xs1p.g) - low1p)
  let gs2p = vecmax(v(xsampler.xs2p.g) - low2p)
  let gs1n = vecmax(v(xsampler.xs1n.g) - low1n)
  let gs2n = vecmax(v(xsampler.xs2n.g) - low2n)
  echo "vgs at vctrl $&level: $&gs1p $&gs2p $&gs2n $&gs1n"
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
