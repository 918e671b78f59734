* ============================================================================
* trimpath.spice   Ramp-skew fixture around the sampler, no trim source
* ============================================================================

* The deck adds the trim path as xtrim, with buffers xbuf1 and xbuf2 inside,
* driving vctrl1 and vctrl2.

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
* Input ramp, sampling clocks
* ----------------------------------------------------------------------------

* the control loop rewrites both ramps before every run
vinpsrc  vinp_src 0        pwl(0 0.6 1 0.6)
vinnsrc  vinn_src 0        pwl(0 0.6 1 0.6)
rinp     vinp_src vinp     50
rinn     vinn_src vinn     50

* ck1 falls at 26.05 ns and ck2 at 76.05 ns, exactly 50 ns later
vck1src  ck1_src  0        pulse(0 {vdd} 1n 100p 100p 24.9n 100n)
vck2src  ck2_src  0        pulse(0 {vdd} 51n 100p 100p 24.9n 100n)
rck1     ck1_src  ck1      50
rck2     ck2_src  ck2      50

* Time grid. With truncation-error control off, the step is set by these
* corners, the source corners and tmax alone, so every run of either channel
* takes the same steps through the clock rise and its sampling edge. Adaptive
* steps differed from run to run and scattered the trim steps by 0.4 ps. The
* corners are 25 ps apart where the gate peaks just after the clock edge.
* A run with a late sampling clock moves the grid with it (grid_shift).
.param grid_shift = 0
vgrid    grid     0        pwl(0 0 1.000n 1m 1.100n 0 1.200n 1m
+ 1.300n 0   1.400n 1m   1.500n 0   1.600n 1m   1.700n 0
+ 1.800n 1m   1.900n 0   2.000n 1m   3.000n 0   4.000n 1m
+ 5.000n 0   25.500n 1m   25.800n 0   26.100n 1m   26.125n 0
+ 26.150n 1m   26.175n 0   26.200n 1m   26.225n 0   26.250n 1m
+ 26.300n 0   26.350n 1m   26.400n 0   26.450n 1m   26.500n 0
+ 26.550n 1m   26.600n 0   26.650n 1m   26.700n 0) td={grid_shift}
rgrid    grid     0        1meg

* Ron probe, a 20 uA step into the channel 2 p top plate, open unless altered
iprobe   0        top2p    pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Sampler and its loads
* ----------------------------------------------------------------------------

xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda vssa sampler

xdac1p   top1p 0 0 0 0 0 0 0 0 0 vref vssa cdac
xdac1n   top1n 0 0 0 0 0 0 0 0 0 vref vssa cdac
xdac2p   top2p 0 0 0 0 0 0 0 0 0 vref vssa cdac
xdac2n   top2n 0 0 0 0 0 0 0 0 0 vref vssa cdac
xcomp1   top1p top1n 0 out1p out1n dec1p dec1n vdda vssa comparator
xcomp2   top2p top2n 0 out2p out2n dec2p dec2n vdda vssa comparator

* The top plates float in hold. 1 TOhm to 0.6 V gives the operating point a
* level for them, and its 1.4 s time constant is invisible in a 100 ns run.
vbleed   bleed    0        0.6
rbleed1p top1p    bleed    1e12
rbleed1n top1n    bleed    1e12
rbleed2p top2p    bleed    1e12
rbleed2n top2n    bleed    1e12

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* comparators in reset, latches set one way in every run
.ic v(out1p)={vdd} v(out1n)=0 v(out2p)={vdd} v(out2n)=0

* Newton alone does not find the Vctrl buffers' error amplifiers from a cold
* start, and gmin stepping took 800 iterations in every run. The control block
* solves one operating point that way, copies the amplifier nodes of that
* solution into these nodesets and reloads the circuit. Every later operating
* point then converges in a few tens of iterations.
.param ns_am1   = 1.0   ns_o11   = 1.0   ns_x1    = 0.75  ns_tail1 = 0.5
.param ns_am2   = 1.0   ns_o12   = 1.0   ns_x2    = 0.75  ns_tail2 = 0.5
.param nf_am1   = 0     nf_o11   = 0     nf_x1    = 0     nf_tail1 = 0
.param nf_am2   = 0     nf_o12   = 0     nf_x2    = 0     nf_tail2 = 0
.nodeset v(xtrim.xbuf1.am)={ns_am1+nf_am1} v(xtrim.xbuf1.o1)={ns_o11+nf_o11}
+ v(xtrim.xbuf1.x)={ns_x1+nf_x1} v(xtrim.xbuf1.tail)={ns_tail1+nf_tail1}
.nodeset v(xtrim.xbuf2.am)={ns_am2+nf_am2} v(xtrim.xbuf2.o1)={ns_o12+nf_o12}
+ v(xtrim.xbuf2.x)={ns_x2+nf_x2} v(xtrim.xbuf2.tail)={ns_tail2+nf_tail2}

* In hold the switches' gate, discharge and boost nodes sit at 0 V and the
* top plates near 0.3 V, set by leakage. At -40 C the seeded points still
* needed gmin stepping without these nodesets. ckd, at 0 V in hold, joined
* them when every point at -40 C fell back to gmin stepping again.
.nodeset v(xsampler.xs1p.g)=0 v(xsampler.xs1p.x1)=0 v(xsampler.xs1p.x2)=0
+ v(xsampler.xs1p.cb)=0 v(xsampler.xs1n.g)=0 v(xsampler.xs1n.x1)=0
+ v(xsampler.xs1n.x2)=0 v(xsampler.xs1n.cb)=0 v(xsampler.xs2p.g)=0
+ v(xsampler.xs2p.x1)=0 v(xsampler.xs2p.x2)=0 v(xsampler.xs2p.cb)=0
+ v(xsampler.xs2n.g)=0 v(xsampler.xs2n.x1)=0 v(xsampler.xs2n.x2)=0
+ v(xsampler.xs2n.cb)=0 v(xsampler.xs1p.ckd)=0 v(xsampler.xs1n.ckd)=0
+ v(xsampler.xs2p.ckd)=0 v(xsampler.xs2n.ckd)=0
.nodeset v(top1p)=0.3 v(top1n)=0.3 v(top2p)=0.3 v(top2n)=0.3
