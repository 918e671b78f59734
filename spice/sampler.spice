* ============================================================================
* sampler.spice   Four bootstrapped switches, mirrored channel pair
* ============================================================================

* Left to right: channel 1 p, channel 2 p, the shared discharge reference,
* channel 2 n, channel 1 n, so each channel's centroid is at the middle of
* the row and both channels see the reference alike.
.subckt sampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda vssa
xs1p vinp top1p ck1 vctrl1 vdda vssa vinn vb bootsw
xs2p vinp top2p ck2 vctrl2 vdda vssa vinn vb bootsw
xref vdda vssa vb dref
xs2n vinn top2n ck2 vctrl2 vdda vssa vinp vb bootsw
xs1n vinn top1n ck1 vctrl1 vdda vssa vinp vb bootsw
.ends sampler
