Trim DAC and Vctrl buffers starting from a supply ramp
* ============================================================================
* startup.sp   Vctrl buffer start-up after the supply ramp
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

.param ramp  = 1u
.param tstop = 20u

* ----------------------------------------------------------------------------
* Supplies, reference and trim code, all ramped from 0 V
* ----------------------------------------------------------------------------

Vvdd    vdd_src    0      PWL(0 0 {ramp} {vdd})
Rvdd    vdd_src    vdda   1
Vvref   vref_src   0      PWL(0 0 {ramp} {vref})
Rvref   vref_src   vref   10

* code 42 (101010), each bit from 50 Ohm and high bits ramping with the supply
Vtrim0  trim0_src  0      0
Rtrim0  trim0_src  trim0  50
Vtrim1  trim1_src  0      PWL(0 0 {ramp} {vdd})
Rtrim1  trim1_src  trim1  50
Vtrim2  trim2_src  0      0
Rtrim2  trim2_src  trim2  50
Vtrim3  trim3_src  0      PWL(0 0 {ramp} {vdd})
Rtrim3  trim3_src  trim3  50
Vtrim4  trim4_src  0      0
Rtrim4  trim4_src  trim4  50
Vtrim5  trim5_src  0      PWL(0 0 {ramp} {vdd})
Rtrim5  trim5_src  trim5  50

* ----------------------------------------------------------------------------
* Loads: both channels' switches in hold, on their DACs
* ----------------------------------------------------------------------------

* Clocks stay low, so all four boost capacitors hang on the Vctrl lines from
* the start and charge with them.
Vck1    ck1_src    0      0
Rck1    ck1_src    ck1    50
Vck2    ck2_src    0      0
Rck2    ck2_src    ck2    50
Vinp    inp_src    0      0.6
Rinp    inp_src    vinp   50
Vinn    inn_src    0      0.6
Rinn    inn_src    vinn   50

xcode   trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+       rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
Xdut    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+       rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda 0 trimdac

Xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda 0 sampler
Xdac1p  top1p 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac1n  top1n 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac2p  top2p 0 0 0 0 0 0 0 0 0 vref 0                             cdac
Xdac2n  top2n 0 0 0 0 0 0 0 0 0 vref 0                             cdac

.control
save v(vctrl1) v(vctrl2) v(xdut.tap1) v(xdut.tap2) v(xdut.xbuf1.nb) v(xdut.xbuf2.nb) i(vvdd)
tran 10n 20u 0 20n
let last = length(time) - 1
let tail = 15u

* a line has settled only if it stopped moving and sits on its tap
let final1 = v(vctrl1)[last]
let final2 = v(vctrl2)[last]
meas tran vctrl1_15us_v find v(vctrl1) at=tail
meas tran vctrl2_15us_v find v(vctrl2) at=tail
let pair = vector(2)
let pair[0] = abs(final1 - vctrl1_15us_v)
let pair[1] = abs(final2 - vctrl2_15us_v)
let drift = vecmax(pair)
let offset1 = final1 - v(xdut.tap1)[last]
let offset2 = final2 - v(xdut.tap2)[last]
let pair[0] = abs(offset1)
let pair[1] = abs(offset2)
let offset = vecmax(pair)
let supply = -1e6 * i(vvdd)[last]
let nb1 = v(xdut.xbuf1.nb)[last]
let nb2 = v(xdut.xbuf2.nb)[last]
echo "supply_ua = $&supply"
echo "bias_nb1_v = $&nb1"
echo "bias_nb2_v = $&nb2"
let drift_mv = 1000 * drift
echo "drift_last_5us_mv = $&drift_mv"

if drift > 0.1m
  echo "startup: a Vctrl line still moves in the last 5 us, no settling time"
else
  if offset > 2m
    echo "startup: a Vctrl line rests away from its tap, no settling time"
  else
    let error1 = abs(v(vctrl1) - final1)
    let error2 = abs(v(vctrl2) - final2)
    meas tran settle_vctrl1_s when error1=0.5m cross=last
    meas tran settle_vctrl2_s when error2=0.5m cross=last
    let pair[0] = settle_vctrl1_s
    let pair[1] = settle_vctrl2_s
    let settle = 1e6 * vecmax(pair)
    let offset1 = 1000 * offset1
    let offset2 = 1000 * offset2
    echo "vctrl1_offset_mv = $&offset1"
    echo "vctrl2_offset_mv = $&offset2"
    echo "settle_us = $&settle"
  end
end
.endc

.end
