* ============================================================================
* pair.spice   Device stress test input, two switches of one channel
* ============================================================================

.subckt pair vinp vinn ck1 vctrl1 top1p top1n vdda vssa
xs1p vinp top1p ck1 vctrl1 vdda vssa vinn switch
xs1n vinn top1n ck1 vctrl1 vdda vssa vinp switch
.ends pair
