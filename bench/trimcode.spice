* ============================================================================
* trimcode.spice   Trim code to the one-hot row and column lines of the DAC
* ============================================================================

* Benches that drive the trim DAC alone set a six-bit code, as the trim
* register is loaded. The SAR logic registers the code as one-hot lines, low
* when selected; this stands in for it. Each line is vh times one minus the
* product of the bits it decodes, each bit read as a fraction of vh, so the
* lines are exact at the rails and follow a bit edge without a step.

.subckt trimcode b0 b1 b2 b3 b4 b5
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vh

* column lines from bits 0 to 2
bcb0 cb0 0 v = v(vh) * (1 - (1 - min(max(v(b0)/v(vh), 0), 1)) * (1 - min(max(v(b1)/v(vh), 0), 1)) * (1 - min(max(v(b2)/v(vh), 0), 1)))
bcb1 cb1 0 v = v(vh) * (1 - min(max(v(b0)/v(vh), 0), 1) * (1 - min(max(v(b1)/v(vh), 0), 1)) * (1 - min(max(v(b2)/v(vh), 0), 1)))
bcb2 cb2 0 v = v(vh) * (1 - (1 - min(max(v(b0)/v(vh), 0), 1)) * min(max(v(b1)/v(vh), 0), 1) * (1 - min(max(v(b2)/v(vh), 0), 1)))
bcb3 cb3 0 v = v(vh) * (1 - min(max(v(b0)/v(vh), 0), 1) * min(max(v(b1)/v(vh), 0), 1) * (1 - min(max(v(b2)/v(vh), 0), 1)))
bcb4 cb4 0 v = v(vh) * (1 - (1 - min(max(v(b0)/v(vh), 0), 1)) * (1 - min(max(v(b1)/v(vh), 0), 1)) * min(max(v(b2)/v(vh), 0), 1))
bcb5 cb5 0 v = v(vh) * (1 - min(max(v(b0)/v(vh), 0), 1) * (1 - min(max(v(b1)/v(vh), 0), 1)) * min(max(v(b2)/v(vh), 0), 1))
bcb6 cb6 0 v = v(vh) * (1 - (1 - min(max(v(b0)/v(vh), 0), 1)) * min(max(v(b1)/v(vh), 0), 1) * min(max(v(b2)/v(vh), 0), 1))
bcb7 cb7 0 v = v(vh) * (1 - min(max(v(b0)/v(vh), 0), 1) * min(max(v(b1)/v(vh), 0), 1) * min(max(v(b2)/v(vh), 0), 1))

* row lines from bits 3 to 5
brb0 rb0 0 v = v(vh) * (1 - (1 - min(max(v(b3)/v(vh), 0), 1)) * (1 - min(max(v(b4)/v(vh), 0), 1)) * (1 - min(max(v(b5)/v(vh), 0), 1)))
brb1 rb1 0 v = v(vh) * (1 - min(max(v(b3)/v(vh), 0), 1) * (1 - min(max(v(b4)/v(vh), 0), 1)) * (1 - min(max(v(b5)/v(vh), 0), 1)))
brb2 rb2 0 v = v(vh) * (1 - (1 - min(max(v(b3)/v(vh), 0), 1)) * min(max(v(b4)/v(vh), 0), 1) * (1 - min(max(v(b5)/v(vh), 0), 1)))
brb3 rb3 0 v = v(vh) * (1 - min(max(v(b3)/v(vh), 0), 1) * min(max(v(b4)/v(vh), 0), 1) * (1 - min(max(v(b5)/v(vh), 0), 1)))
brb4 rb4 0 v = v(vh) * (1 - (1 - min(max(v(b3)/v(vh), 0), 1)) * (1 - min(max(v(b4)/v(vh), 0), 1)) * min(max(v(b5)/v(vh), 0), 1))
brb5 rb5 0 v = v(vh) * (1 - min(max(v(b3)/v(vh), 0), 1) * (1 - min(max(v(b4)/v(vh), 0), 1)) * min(max(v(b5)/v(vh), 0), 1))
brb6 rb6 0 v = v(vh) * (1 - (1 - min(max(v(b3)/v(vh), 0), 1)) * min(max(v(b4)/v(vh), 0), 1) * min(max(v(b5)/v(vh), 0), 1))
brb7 rb7 0 v = v(vh) * (1 - min(max(v(b3)/v(vh), 0), 1) * min(max(v(b4)/v(vh), 0), 1) * min(max(v(b5)/v(vh), 0), 1))

.ends trimcode
