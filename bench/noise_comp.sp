comparator input-referred noise estimate
* ============================================================================
* noise_comp.sp   comparator input noise from its input stage
* ============================================================================

.param vcm      = 0.03
.param vdiff    = 1.1m
.param period   = 6.25n
.param vx       = 0.4
.param fstart   = 1meg

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvdd    vdd_src   0       {vdd}
Rvdd    vdd_src   vdda    1
Vvref   vref_src  0       {vref}
Rvref   vref_src  vref    10

* ----------------------------------------------------------------------------
* Free-running comparator for the integration time
* ----------------------------------------------------------------------------

Vinp    inp_src   0       {vcm+vdiff/2}
Rinp    inp_src   inp     50
Vinn    inn_src   0       {vcm-vdiff/2}
Rinn    inn_src   inn     50
Vclk    clk_src   0       PULSE(0 {vdd} {period/2} 100p 100p 3.0n {period})
Rclk    clk_src   clk     50

Xdut    inp inn clk outp outn decpb decnb vdda 0  comparator
Cdecp   decpb      0      4.8f
Cdecn   decnb      0      4.8f
Xdacp   inp 0 0 0 0 0 0 0 0 0 vref 0              cdac
Xdacn   inn 0 0 0 0 0 0 0 0 0 vref 0              cdac
Cloadp  outp      0       10f
Cloadn  outn      0       10f

* ----------------------------------------------------------------------------
* Input stage held at its evaluation operating point
* ----------------------------------------------------------------------------

* The clock is held high and both integrating nodes are held at mid-swing,
* so the small-signal circuit is the tail and input pair alone. The sources
* that hold them sense the drain currents, and the 50 Ohm feeds are made
* noiseless so that only the comparator is counted.
Vnzp    nzp_src   0       DC {vcm} AC 1
Rnzp    nzp_src   nzp     50 noisy=0
Vnzn    nzn_src   0       DC {vcm}
Rnzn    nzn_src   nzn     50 noisy=0
Vnzclk  nzclk_src 0       {vdd}
Rnzclk  nzclk_src nzclk   50

Xnz     nzp nzn nzclk nzoutp nzoutn nzdecpb nzdecnb vdda 0 comparator
Cnzdecp nzdecpb    0      4.8f
Cnzdecn nzdecnb    0      4.8f
Xnzdacp nzp 0 0 0 0 0 0 0 0 0 vref 0              cdac
Xnzdacn nzn 0 0 0 0 0 0 0 0 0 vref 0              cdac
Cnzp    nzoutp    0       10f
Cnzn    nzoutn    0       10f

Vxa     xnz.xa    0       {vx}
Vxb     xnz.xb    0       {vx}
Hsensea sensea    0       Vxa 1k
Hsenseb senseb    0       Vxb 1k

* ----------------------------------------------------------------------------
* Integrate-and-dump over t_int: noise bandwidth 1/(2 t_int)
* ----------------------------------------------------------------------------

.csparam clk_half = {vdd/2}
.csparam fstart   = {fstart}

.control
save v(clk) v(xdut.oa)
tran 5p 14n

* integration runs from the second clock edge until the latch nodes rise;
* found by stepping, because meas would print its result as a figure
let clk_high = v(clk) gt clk_half
let latch_up = v(xdut.oa) gt 0.2
let last = length(time) - 1
let edges = 0
let k = 1
while (edges < 2) and (k < last)
  if clk_high[k] > clk_high[k-1]
    let edges = edges + 1
  end
  let k = k + 1
end
let t_edge = time[k-1]
while (latch_up[k] = 0) and (k < last)
  let k = k + 1
end

* no decision, no figure
if (edges = 2) and (latch_up[k] = 1)
  let t_int = time[k] - t_edge
  let bandwidth = 1/(2*t_int)
  echo "integration time $&t_int s, noise bandwidth $&bandwidth Hz"
  save all
  noise v(sensea,senseb) vnzp dec 50 $&fstart $&bandwidth
  setplot noise2
  let comparator_uv = 1e6*inoise_total
  echo "comparator_uv = $&comparator_uv"
else
  echo "no latch decision found in the transient"
end
.endc

.end
