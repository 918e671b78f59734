* Almtic trim bench: channel 2 sampling instant against code
* ============================================================================
* trim.sp   Ramp skew of channel 2 against channel 1, all codes
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice
.include $ROOT/bench/trimpath.spice

* ----------------------------------------------------------------------------
* Simulator options
* ----------------------------------------------------------------------------

* trtol = 1e6 turns truncation-error control off, so the time grid below sets
* every step. reltol = 1e-5 brings each operating point's Vctrl2 within a few
* uV: at the sign-off 1e-4 it was off by up to 0.1 mV, which scattered the
* steps by 0.05 ps. Device bypass is left off, because at ff_hot and -40 C it
* let gmin stepping end on a false operating point with vdda at 1.76 V.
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

xcode    trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* Residual runs of the model bench, which sets the two searched codes and
* their bench skews on ck2 here. Code -1 runs nothing.
.csparam residual_code_a = -1
.csparam residual_skew_a = 0
.csparam residual_code_b = -1
.csparam residual_skew_b = 0

* Ron, top-plate capacitance and Vgs at three codes, and the device stress
* runs, which the model bench does not read and turns off
.csparam ron_runs = 1
.csparam stress_runs = 1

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

save v(top1p) v(top1n) v(top2p) v(top2n) v(vinp) v(vinn) v(vctrl1) v(vctrl2)
+ v(xsampler.xs1p.g) v(xsampler.xs1n.g) v(xsampler.xs2p.g) v(xsampler.xs2n.g)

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
  let gs1 = vecmax(v(xsampler.xs1p.g) - v(vinp))
  let gs2 = vecmax(v(xsampler.xs1n.g) - v(vinn))
  let gs3 = vecmax(v(xsampler.xs1p.g) - v(top1p))
  let gs4 = vecmax(v(xsampler.xs1n.g) - v(top1n))
  echo "vgs 1 $&gs1 $&gs2 $&gs3 $&gs4" >> held.txt
  destroy all
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Channel 2 at every code
* ----------------------------------------------------------------------------

* The p and n halves mirror each other, so a falling ramp repeats a rising one
* with the sign of the pedestal turned. Falling ramps run at codes 0 and 63
* only, and the pedestal found there is interpolated between them.
alter vck1src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
alter vck2src pulse = [ 0 $&logic $&first 100p 100p 24.9n 100n ]
let t0 = edge + delay - half
let t1 = edge + delay + half
let run = 0
while run < 66
  if run < 64
    let code = run
    let dir = 1
  else
    let code = 63*(run - 64)
    let dir = -1
  end
  let rest = code
  let bit = 0
  while bit < 6
    let level = logic*(rest % 2)
    alter vtrim$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  let start = 0.6 - 0.5*dir
  let end = 0.6 + 0.5*dir
  let startn = 1.2 - start
  let endn = 1.2 - end
  alter vinpsrc pwl = [ 0 $&start $&t0 $&start $&t1 $&end 1 $&end ]
  alter vinnsrc pwl = [ 0 $&startn $&t0 $&startn $&t1 $&endn 1 $&endn ]
  tran 0.1n $&stop 0 $&tmax
  meas tran hp find v(top2p) at=$&read
  meas tran hn find v(top2n) at=$&read
  meas tran vc2 find v(vctrl2) at=$&edge
  let held = hp - hn
  echo "ch2 $&code $&dir $&held $&vc2" >> held.txt
  let gs1 = vecmax(v(xsampler.xs2p.g) - v(vinp))
  let gs2 = vecmax(v(xsampler.xs2n.g) - v(vinn))
  let gs3 = vecmax(v(xsampler.xs2p.g) - v(top2p))
  let gs4 = vecmax(v(xsampler.xs2n.g) - v(top2n))
  echo "vgs 2 $&gs1 $&gs2 $&gs3 $&gs4" >> held.txt
  destroy all
  let run = run + 1
end

* ----------------------------------------------------------------------------
* Device stress at codes 0 and 63
* ----------------------------------------------------------------------------

* Flat full-scale input, vinp high and vinn low, so that the two channel 2
* switches see a track start (1 ns) and a hold start (26.05 ns) at each end
* of the input range. The runs go on to 60 ns, through the boost capacitor's
* discharge and precharge, and every node is saved in them alone, so that
* scripts/device_stress.py finds each device of the switch's netlist. The
* grid gains corners every 0.1 ns to 4 ns, where zb falls after the track
* start, and every 0.2 ns to 28.9 ns, where the gate discharges: with 1 ns
* steps there, MPRE's gate-drain read 2.098 V against 2.067 V from a 20 ps
* run, and zbb overshot to 1.99 V at ff_hot.
if stress_runs > 0
  let high = 0.6 + 0.575
  let low = 0.6 - 0.575
  alter vinpsrc pwl = [ 0 $&high 1 $&high ]
  alter vinnsrc pwl = [ 0 $&low 1 $&low ]
  alter vgrid pwl = [ 0 0 1.000n 1m 1.100n 0 1.200n 1m 1.300n 0 1.400n 1m
  + 1.500n 0 1.600n 1m 1.700n 0 1.800n 1m 1.900n 0 2.000n 1m 2.100n 0 2.200n 1m
  + 2.300n 0 2.400n 1m 2.500n 0 2.600n 1m 2.700n 0 2.800n 1m 2.900n 0 3.000n 1m
  + 3.100n 0 3.200n 1m 3.300n 0 3.400n 1m 3.500n 0 3.600n 1m 3.700n 0 3.800n 1m
  + 3.900n 0 4.000n 1m 5.000n 0
  + 25.500n 1m 25.800n 0 26.100n 1m 26.125n 0 26.150n 1m 26.175n 0 26.200n 1m
  + 26.225n 0 26.250n 1m 26.300n 0 26.350n 1m 26.400n 0 26.450n 1m 26.500n 0
  + 26.550n 1m 26.600n 0 26.650n 1m 26.700n 0 26.900n 1m 27.100n 0 27.300n 1m
  + 27.500n 0 27.700n 1m 27.900n 0 28.100n 1m 28.300n 0 28.500n 1m 28.700n 0
  + 28.900n 1m ]
  delete all
  save all
  foreach code 0 63
    let rest = $code
    let bit = 0
    while bit < 6
      let level = logic*(rest % 2)
      alter vtrim$&bit dc = $&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    tran 0.1n 60n 0 $&tmax
    write stress_code{$code}.raw
    destroy all
  end
  delete all
  save v(top1p) v(top1n) v(top2p) v(top2n) v(vinp) v(vinn) v(vctrl1) v(vctrl2)
  + v(xsampler.xs1p.g) v(xsampler.xs1n.g) v(xsampler.xs2p.g) v(xsampler.xs2n.g)
end

* ----------------------------------------------------------------------------
* Ron, top-plate capacitance and Vgs at codes 0, 32 and 63
* ----------------------------------------------------------------------------

* Flat 0.6 V input, ck2 tracking from 51 to 76 ns. The probe charges the
* floating top plate from 30 to 40 ns (capacitance) and then drives the
* tracking switch from 60 to 70 ns (Ron). The time grid moves to the clock
* rise at 51 ns: without it, Vgs in track read 2 mV low and Ron 0.7% high.
if ron_runs > 0
  alter vck2src pulse = [ 0 $&logic 51n 100p 100p 24.9n 100n ]
  alter vinpsrc pwl = [ 0 $&mid 1 $&mid ]
  alter vinnsrc pwl = [ 0 $&mid 1 $&mid ]
  alter vgrid pwl = [ 0 0 51n 1m 51.1n 0 51.2n 1m 51.3n 0 51.4n 1m 51.5n 0 51.6n 1m 51.7n 0 51.8n 1m 51.9n 0 52n 1m 53n 0 54n 1m 55n 0 ]
  alter iprobe pwl = [ 0 0 30n 0 30.1n 20u 40n 20u 40.1n 0 60n 0 60.1n 20u 70n 20u 70.1n 0 1 0 ]
  foreach code 0 32 63
    let rest = $code
    let bit = 0
    while bit < 6
      let level = logic*(rest % 2)
      alter vtrim$&bit dc = $&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    tran 0.1n 72n 0 $&tmax
    meas tran ca find v(top2p) at=29.9n
    meas tran cb find v(top2p) at=40.5n
    meas tran ra find v(top2p) at=59.9n
    meas tran rb find v(top2p) at=69.9n
    meas tran ia find v(vinp) at=59.9n
    meas tran ib find v(vinp) at=69.9n
    meas tran gate find v(xsampler.xs2p.g) at=59.9n
    meas tran vin find v(vinp) at=59.9n
    meas tran vc2 find v(vctrl2) at=59.9n
    let ctop = 20u*10n/(cb - ca)
    let ron = ((rb - ib) - (ra - ia))/20u
    let vgs = gate - vin
    echo "ron $code $&ron $&vgs $&vc2 $&ctop" >> held.txt
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Skew left at the searched codes
* ----------------------------------------------------------------------------

* At each searched code channel 1 and then channel 2 sample a rising and a
* falling ramp, ck2 late by the bench skew. Channel 1 is measured again at
* that code, because a trim path that moves channel 1 with the code moves its
* instant too. The time grid moves with the sampling clock: with the grid
* left in place, a 50 ps later ck2 read as 65 ps.
shell rm -f residual.txt
let searched = vector(2)
let skews = vector(2)
let searched[0] = residual_code_a
let searched[1] = residual_code_b
let skews[0] = residual_skew_a
let skews[1] = residual_skew_b
let search = 0
while search < 2
  let code = searched[search]
  let skew = skews[search]
  if code >= 0
    let late = first + skew*1e-12
    let channel = 1
    while channel < 3
      if channel = 1
        let shift = 0
      else
        let shift = skew*1e-12
      end
      alterparam grid_shift = $&shift
      reset
      let rest = code
      let bit = 0
      while bit < 6
        let level = logic*(rest % 2)
        alter vtrim$&bit dc = $&level
        let rest = floor(rest/2)
        let bit = bit + 1
      end
      if channel = 1
        alter vck1src pulse = [ 0 $&logic $&first 100p 100p 24.9n 100n ]
        alter vck2src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
      else
        alter vck1src pulse = [ 0 $&logic $&never 100p 100p 24.9n 100n ]
        alter vck2src pulse = [ 0 $&logic $&late 100p 100p 24.9n 100n ]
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
        if channel = 1
          meas tran hp find v(top1p) at=$&read
          meas tran hn find v(top1n) at=$&read
        else
          meas tran hp find v(top2p) at=$&read
          meas tran hn find v(top2n) at=$&read
        end
        let held = hp - hn
        echo "res $&code $&skew $&channel $&dir $&held" >> residual.txt
        destroy all
        let pass = pass + 1
      end
      let channel = channel + 1
    end
  end
  let search = search + 1
end
rusage everything
.endc
.end
