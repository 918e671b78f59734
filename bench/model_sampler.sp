Almtic model bench: channel 2 switch Ron against Vctrl
* ============================================================================
* model_sampler.sp   Sampler Ron and gate-source at five trim codes, model bench
* ============================================================================

* The model bench takes the instant at these codes from its own sweep of
* bench/trim.sp, which runs the same trim path on the same time grid, and
* this run gives the switch's threshold from Ron against gate-source.

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice
.include $ROOT/bench/trimpath.spice

* trim codes of this run, written by the model bench
.include codes.spice

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------

* as in the trim bench, the time grid of trimpath.spice sets every step
.options klu trtol=1e6 reltol=1e-5

* ----------------------------------------------------------------------------
* Trim code and trim DAC
* ----------------------------------------------------------------------------

vtrim0   trim0    0        0
vtrim1   trim1    0        0
vtrim2   trim2    0        0
vtrim3   trim3    0        0
vtrim4   trim4    0        0
vtrim5   trim5    0        0

* channel 1 at tap 32, channel 2 at the code of each point
xcode    trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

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

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

let logic  = @vsupply[dc]
let tmax   = 1n
let mid    = 0.6
let never  = 1
shell rm -f held.txt

alter vck1src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
alter vck2src pulse = [ 0 $&logic 1n 100p 100p 24.9n 100n ]
let codes = vector(5)
let codes[0] = code_0
let codes[1] = code_1
let codes[2] = code_2
let codes[3] = code_3
let codes[4] = code_4

* ----------------------------------------------------------------------------
* Ron and gate-source of the channel 2 p switch at the five codes
* ----------------------------------------------------------------------------

* Flat 0.6 V input, ck2 tracking from 1 ns. A 20 uA probe into the top plate
* from 15 to 25 ns gives Ron, and the model bench takes the switch's threshold
* from Ron against gate-source. The clock rises on the time grid's corners.
save v(top2p) v(vinp) v(vctrl2) v(xsampler.xs2p.g)
alter vinpsrc pwl = [ 0 $&mid 1 $&mid ]
alter vinnsrc pwl = [ 0 $&mid 1 $&mid ]
alter iprobe pwl = [ 0 0 15n 0 15.1n 20u 25n 20u 25.1n 0 1 0 ]
let point = 0
while point < 5
  let rest = codes[point]
  let bit = 0
  while bit < 6
    let level = logic*(rest % 2)
    alter vtrim$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 0.1n 25.05n 0 $&tmax
  meas tran ra find v(top2p) at=14.9n
  meas tran rb find v(top2p) at=24.9n
  meas tran ia find v(vinp) at=14.9n
  meas tran ib find v(vinp) at=24.9n
  meas tran gate find v(xsampler.xs2p.g) at=14.9n
  meas tran vc2 find v(vctrl2) at=14.9n
  let ron = ((rb - ib) - (ra - ia))/20u
  let vgs = gate - ia
  echo "ron $&point $&ron $&vgs $&vc2" >> held.txt
  destroy all
  let point = point + 1
end
rusage everything
.endc
.end
