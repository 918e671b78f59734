* Device stress test input: the bench around the pair
* ============================================================================
* deck.sp   Bench nets other than the pair's own port names
* ============================================================================

vsupply  supply   0        1.8
xsampler inp inn clk ctl outp
+ outn supply 0 pair
.end
