* Almtic trim DAC DC bench: Vctrl against code
* ============================================================================
* trimdc.sp   Trim DAC operating points through all 64 codes
* ============================================================================

.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

* A tighter tolerance than the sign-off default puts each Vctrl within a few
* uV of its solution, well under the 4 mV string step.
.options klu reltol=1e-6

* ----------------------------------------------------------------------------
* Supplies and trim code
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

* ----------------------------------------------------------------------------
* Trim DAC
* ----------------------------------------------------------------------------

* With the clocks low each Vctrl line feeds only the precharge devices of its
* two switches and their boost capacitors, which draw no DC current. With the
* four switches connected, Vctrl moved by under 1 nV and the run took 60%
* longer, so they are left out.
xcode    trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------

* As in the trim bench, one cold operating point (gmin stepping) seeds the
* buffers' amplifier nodes for the 64 that follow, which then converge in
* about 20 iterations each. A DC sweep of the code does not help: each step of
* the tap needed gmin stepping again.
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
* alterparam takes six digits, so each value goes in as a coarse part and
* a remainder. A trim run at tt with seeds rounded to 10 uV, and device
* bypass on, fell back to gmin stepping in 44 of its 75 operating points.
foreach node am1 o11 x1 tail1 am2 o12 x2 tail2
  let coarse = floor($node*1e4)/1e4
  let fine = $node - coarse
  alterparam ns_$node = $&coarse
  alterparam nf_$node = $&fine
end
reset
destroy all

* Every code's operating point is checked for a buffer resting off its tap or
* with its bias stopped (doc/failures.rst 5.4). The bias gate nb sits near
* 0.6 V when the bias runs and near 0 V when it has stopped.
let logic = @vsupply[dc]
shell rm -f vctrl.txt
let level1 = vector(64)
let level2 = vector(64)
let error = vector(64)
let bias = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = logic*(rest % 2)
    alter vtrim$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let level1[code] = v(vctrl1)
  let level2[code] = v(vctrl2)
  let error1 = abs(v(vctrl1) - v(xtrim.tap1))
  let error2 = abs(v(vctrl2) - v(xtrim.tap2))
  let error[code] = error1
  if error2 > error1
    let error[code] = error2
  end
  echo "vctrl $&code $&v(vctrl1) $&v(vctrl2) $&v(xtrim.tap1) $&v(xtrim.tap2)" >> vctrl.txt
  let bias[code] = v(xtrim.xbuf1.nb)
  if v(xtrim.xbuf2.nb) < v(xtrim.xbuf1.nb)
    let bias[code] = v(xtrim.xbuf2.nb)
  end
  destroy all
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A false state prints no step, so the row that reads it fails.
let error_mv = 1e3*vecmax(error)
let bias_min = vecmin(bias)
echo "buffer_error_max_mv = $&error_mv"
echo "buffer_bias_min_v = $&bias_min"
let vctrl1_v = level1[32]
let vctrl2_code0_v = level2[0]
let vctrl2_code63_v = level2[63]
echo "vctrl1_v = $&vctrl1_v"
echo "vctrl2_code0_v = $&vctrl2_code0_v"
echo "vctrl2_code63_v = $&vctrl2_code63_v"
let steps = level2[1,63] - level2[0,62]
let step_min_mv = 1e3*vecmin(steps)
if error_mv < 1 & bias_min > 0.3
  echo "vctrl_step_min_mv = $&step_min_mv"
else
  echo "trimdc: a Vctrl buffer is in a false state, so no step is printed"
end
rusage everything
.endc
.end
