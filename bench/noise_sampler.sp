* Almtic sampler noise: one switch tracking into its DAC
* ============================================================================
* noise_sampler.sp   Integrated track-mode noise on one top plate
* ============================================================================

.include $ROOT/spice/sampler.spice
.include $ROOT/spice/trimdac.spice
.include $ROOT/bench/trimcode.spice

* ----------------------------------------------------------------------------
* Supplies, reference, trim code 32
* ----------------------------------------------------------------------------

vsupply  vdda_src 0        {vdd}
rsupply  vdda_src vdda     1
vground  vssa     0        0
vrefsrc  vref_src 0        {vref}
rrefsrc  vref_src vref     10
xcref    vref     vssa     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

vtrim0   trim0    0        0
vtrim1   trim1    0        0
vtrim2   trim2    0        0
vtrim3   trim3    0        0
vtrim4   trim4    0        0
vtrim5   trim5    0        {vdd}
xcode    trim0 trim1 trim2 trim3 trim4 trim5 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdda trimcode
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* ----------------------------------------------------------------------------
* Channel 2 tracking a 0.6 V input
* ----------------------------------------------------------------------------

vinpsrc  vinp_src 0        dc 0.6 ac 1
vinnsrc  vinn_src 0        0.6
rinp     vinp_src vinp     50
rinn     vinn_src vinn     50
vck1src  ck1_src  0        0
rck1     ck1_src  ck1      50
vck2src  ck2_src  0        {vdd}
rck2     ck2_src  ck2      50

* channel 1 holds, with its own loads
xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n topp topn vdda vssa sampler
xdac1p   top1p 0 0 0 0 0 0 0 0 0 vref vssa cdac
xdac1n   top1n 0 0 0 0 0 0 0 0 0 vref vssa cdac
xcomp1   top1p top1n 0 out1p out1n dec1p dec1n vdda vssa comparator
xdacp    topp 0 0 0 0 0 0 0 0 0 vref vssa cdac
xdacn    topn 0 0 0 0 0 0 0 0 0 vref vssa cdac
xcomp    topp topn 0 outp outn decpb decnb vdda vssa comparator

* ----------------------------------------------------------------------------
* Held-charge probe
* ----------------------------------------------------------------------------

* The held value is the top-plate charge over the array, Q/C = v(top) minus
* the bottom plates weighted by their share of C, 2.65 fF units in 1.378 pF.
* The bottom plates return to vref after the edge, so their own noise at the
* edge is not held. The behavioural source only reads voltages.
bheld    held     0        v = v(topp) - 2.65e-15/1.378e-12*(256*v(xdacp.b8)
+ + 128*v(xdacp.b7) + 64*v(xdacp.b6) + 32*v(xdacp.b5) + 16*v(xdacp.b4)
+ + 8*v(xdacp.b3) + 4*v(xdacp.b2) + 2*v(xdacp.b1) + v(xdacp.b0))

.control

* At DC the boost capacitor holds no charge, so the operating point finds the
* gate near 1.1 V and not at vin + k Vctrl. The switch is on either way, and
* the integral of its noise on the top plate is kT/C whatever its Ron is. Only
* the noise bandwidth is lower than in real tracking.
op
let vgs = v(xsampler.xs2p.g) - v(vinp)
echo "operating point: gate $&v(xsampler.xs2p.g) V, vgs $&vgs V, top $&v(topp) V"

* The integral stops at 100 GHz, within 1% of its value at 1 THz.
noise v(held) vinpsrc dec 20 1k 100g
setplot noise2
let sampler_uv = onoise_total*1e6
echo "sampler_uv = $&sampler_uv"
.endc
.end
