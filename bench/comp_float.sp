Comparator trip point behind the sampler, top plates floating
* ============================================================================
* comp_float.sp   Comparator offset in a channel 1 conversion, bisection
* ============================================================================

.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------

.options klu

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vsupply  vdda_src 0        {vdd}
rsupply  vdda_src vdda     1
vground  vssa     0        0
vrefsrc  vref_src 0        {vref}
rrefsrc  vref_src vref     10
xcref    vref     vssa     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

* ----------------------------------------------------------------------------
* Trim DAC, channel 1 at tap 32
* ----------------------------------------------------------------------------

vtrim    trim     0        0
xcode    trim trim trim trim trim trim cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* ----------------------------------------------------------------------------
* Input and clocks, as in the converter benches
* ----------------------------------------------------------------------------

* the control block sets the differential input of each run
vinpsrc  vinp_src 0        0.6
vinnsrc  vinn_src 0        0.6
rinp     vinp_src vinp     50
rinn     vinn_src vinn     50

* ck1 tracks from 4.8 ns and falls at 29.85 ns. The comparator clock of
* cycles 2 to 11 rises at 37.65 ns and every 6.25 ns after, ten times in the
* run.
vck1src  ck1_src  0        pulse(0 {vdd} 4.8n 100p 100p 24.9n 100n)
rck1     ck1_src  ck1      50
vck2src  ck2_src  0        0
rck2     ck2_src  ck2      50
vclksrc  clk_src  0        pulse(0 {vdd} 37.6n 100p 100p 3.025n 6.25n)
rclk     clk_src  clk      50

* ----------------------------------------------------------------------------
* Bottom plates
* ----------------------------------------------------------------------------

* In the converter decision k switches bit 9 - k of one side down, so the
* common mode halves its way to about 0.03 V. Here both sides switch the bit
* below it 1 ns after each of the first eight clock rises: the common mode
* takes the same path while the differential stays the sampled one. The MSB
* stays on vref.
.param first = 38.65n
.param step  = 6.25n
vbit7    b7       0        pwl(0 0 {first}             0 {first+0.1n}             {vdd})
vbit6    b6       0        pwl(0 0 {first+step}        0 {first+step+0.1n}        {vdd})
vbit5    b5       0        pwl(0 0 {first+2*step}      0 {first+2*step+0.1n}      {vdd})
vbit4    b4       0        pwl(0 0 {first+3*step}      0 {first+3*step+0.1n}      {vdd})
vbit3    b3       0        pwl(0 0 {first+4*step}      0 {first+4*step+0.1n}      {vdd})
vbit2    b2       0        pwl(0 0 {first+5*step}      0 {first+5*step+0.1n}      {vdd})
vbit1    b1       0        pwl(0 0 {first+6*step}      0 {first+6*step+0.1n}      {vdd})
vbit0    b0       0        pwl(0 0 {first+7*step}      0 {first+7*step+0.1n}      {vdd})

* ----------------------------------------------------------------------------
* Sampler, channel 1 DACs and comparator
* ----------------------------------------------------------------------------

xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda vssa sampler

xdacp    top1p 0 b7 b6 b5 b4 b3 b2 b1 b0 vref vssa cdac
xdacn    top1n 0 b7 b6 b5 b4 b3 b2 b1 b0 vref vssa cdac
xcomp    top1p top1n clk outp outn decpb decnb vdda vssa comparator

* the logic's decision gate, one clkinv_2 input
cloaddp  decpb    0        4.8f
cloaddn  decnb    0        4.8f

* Channel 2 stays in hold on one MIM of the DAC's top-plate capacitance.
xload2p  top2p    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1
xload2n  top2n    vssa     sky130_fd_pr__cap_mim_m3_1 W=26.1 L=26.1 MF=1 m=1

* The top plates float in hold. 1 TOhm to 0.6 V gives the operating point a
* level for them and is invisible in a 100 ns run.
vbleed   bleed    0        0.6
rbleed1p top1p    bleed    1e12
rbleed1n top1n    bleed    1e12
rbleed2p top2p    bleed    1e12
rbleed2n top2n    bleed    1e12

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.ic v(outp)={vdd} v(outn)=0

* As in the trim bench, one cold operating point seeds the buffers' amplifier
* nodes for the runs that follow.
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

save v(outp) v(outn) v(top1p) v(top1n)

* ----------------------------------------------------------------------------
* Bisection of the input at the tenth decision
* ----------------------------------------------------------------------------

* Each run is one conversion from the operating point. Eight halvings of a
* 40 mV span leave 0.16 mV. The ends of the span are not run:
* scripts/bisect_trip.py refuses runs that all decide one way, and takes the
* trip point from the runs in trip.txt.
let logic = @vsupply[dc]
let read = 96.8n
let low = -20m
let high = 20m
shell rm -f trip.txt
let run = 0
while run < 8
  let level = (low + high)/2
  let inp = 0.6 + level/2
  let inn = 0.6 - level/2
  alter vinpsrc dc = $&inp
  alter vinnsrc dc = $&inn
  tran 0.1n 97n
  meas tran outp_end find v(outp) at=$&read
  meas tran outn_end find v(outn) at=$&read
  meas tran topp_end find v(top1p) at=$&read
  meas tran topn_end find v(top1n) at=$&read
  let common = (topp_end + topn_end)/2
  let decision = 2
  if outp_end > 0.9*logic
    if outn_end < 0.1*logic
      let decision = 1
    end
  end
  if outp_end < 0.1*logic
    if outn_end > 0.9*logic
      let decision = 0
    end
  end
  echo "trip $&level $&decision $&common" >> trip.txt
  if decision = 1
    let high = level
  end
  if decision = 0
    let low = level
  end
  destroy all
  let run = run + 1
end
rusage everything
.endc
.end
