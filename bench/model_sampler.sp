Almtic model bench: channel 2 sampling instant against Vctrl
* ============================================================================
* model_sampler.sp   Sampler instant and Ron at five trim codes, model bench
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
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
xtrim    trim0 trim1 trim2 trim3 trim4 trim5 vctrl1 vctrl2 vdda vssa trimdac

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

save v(top1p) v(top1n) v(top2p) v(top2n) v(vctrl2)

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Each channel samples alone, on the first falling edge of its own clock at
* 26.05 ns, with a flat input through the hold phase before it. A 1 V input
* step in a hold phase moves the next held value by a fraction of a mV, so a
* run in which both channels sample would give the second a history that the
* first lacks. With one channel sampling, the 50 ns between the clocks plays
* no part, and both channels see the same time grid. The 25 ns track phase
* stays, because the switch has not settled from the clock rise a few ns
* after it: with 3.9 ns of track the held value moved by 1.3 mV. The ramp
* ends at 27.5 ns, and the held value at 28.55 ns is within 0.04 mV of its
* value at 31.05 ns at every corner.
let logic  = @vsupply[dc]
let edge   = 26.05n
let delay  = 0.45n
let half   = 1n
let read   = edge + 2.5n
let stop   = read + 0.1n
let tmax   = 1n
let mid    = 0.6
let first  = 1n
let never  = 1
shell rm -f held.txt

* ----------------------------------------------------------------------------
* Channel 1 at the mid-tap, ramp delayed by known offsets
* ----------------------------------------------------------------------------

* rising ramps at five offsets, then a falling ramp at offset 0 for the pedestal
alter vck1src pulse = [ 0 $&logic $&first 100p 100p 24.9n 100n ]
alter vck2src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
let offsets = (vector(5) - 2)*100p
let i = 0
while i < 6
  let dir = 1
  if i = 5
    let dir = -1
    let offset = 0
  else
    let offset = offsets[i]
  end
  let cross = edge + delay + offset
  let t0 = cross - half
  let t1 = cross + half
  let offset_ps = offset*1e12
  let start = 0.6 - 0.5*dir
  let end = 0.6 + 0.5*dir
  let startn = 1.2 - start
  let endn = 1.2 - end
  alter vinpsrc pwl = [ 0 $&start $&t0 $&start $&t1 $&end 1 $&end ]
  alter vinnsrc pwl = [ 0 $&startn $&t0 $&startn $&t1 $&endn 1 $&endn ]
  tran 0.1n $&stop 0 $&tmax
  meas tran hp find v(top1p) at=$&read
  meas tran hn find v(top1n) at=$&read
  let held = hp - hn
  echo "cal $&dir $&offset_ps $&held" >> held.txt
  destroy all
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Channel 2 at five codes
* ----------------------------------------------------------------------------

* Rising and falling ramps at each code give its own pedestal. The Vctrl
* printed is the operating point's, as the trim DAC DC run gives it.
alter vck1src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
alter vck2src pulse = [ 0 $&logic $&first 100p 100p 24.9n 100n ]
let t0 = edge + delay - half
let t1 = edge + delay + half
let codes = vector(5)
let codes[0] = code_0
let codes[1] = code_1
let codes[2] = code_2
let codes[3] = code_3
let codes[4] = code_4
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
  let pass = 0
  while pass < 2
    let dir = 1 - 2*pass
    let start = 0.6 - 0.5*dir
    let end = 0.6 + 0.5*dir
    let startn = 1.2 - start
    let endn = 1.2 - end
    alter vinpsrc pwl = [ 0 $&start $&t0 $&start $&t1 $&end 1 $&end ]
    alter vinnsrc pwl = [ 0 $&startn $&t0 $&startn $&t1 $&endn 1 $&endn ]
    tran 0.1n $&stop 0 $&tmax
    meas tran hp find v(top2p) at=$&read
    meas tran hn find v(top2n) at=$&read
    let held = hp - hn
    let vc2 = v(vctrl2)[0]
    echo "ch2 $&point $&dir $&held $&vc2" >> held.txt
    destroy all
    let pass = pass + 1
  end
  let point = point + 1
end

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
