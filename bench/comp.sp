comparator trip point in its DAC loads
* ============================================================================
* comp.sp   comparator trip point from a slow differential ramp
* ============================================================================

* the low end of the common-mode range gave the widest offset spread
.param vcm      = 0.03
.param span     = 40m
.param period   = 6.25n
.param lead     = 2
.param steps    = 80
.param tstart   = {lead*period}
.param tstop    = {(lead+steps)*period}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vvdd   vdd_src   0      {vdd}
Rvdd   vdd_src   vdda   1
Vvref  vref_src  0      {vref}
Rvref  vref_src  vref   10

* ----------------------------------------------------------------------------
* Top plates and clock
* ----------------------------------------------------------------------------

* inp - inn ramps from -span/2 to +span/2, 0.5 mV a clock, about vcm
Vinp   inp_src   0      PWL(0 {vcm-span/4} {tstart} {vcm-span/4} {tstop} {vcm+span/4})
Rinp   inp_src   inp    50
Vinn   inn_src   0      PWL(0 {vcm+span/4} {tstart} {vcm+span/4} {tstop} {vcm-span/4})
Rinn   inn_src   inn    50

* 3.1 ns high at the half-swing points
Vclk   clk_src   0      PULSE(0 {vdd} {period/2} 100p 100p 3.0n {period})
Rclk   clk_src   clk    50

* ----------------------------------------------------------------------------
* Comparator in its channel loads
* ----------------------------------------------------------------------------

Xdut   inp inn clk outp outn decpb decnb vdda 0   comparator
* d inputs low: every bottom plate on vref
Xdacp  inp 0 0 0 0 0 0 0 0 0 vref 0               cdac
Xdacn  inn 0 0 0 0 0 0 0 0 0 vref 0               cdac
Cloadp outp      0      10f
Cloadn outn      0      10f
* the logic's decision gate, one clkinv_2 input
Cloaddp decpb    0      4.8f
Cloaddn decnb    0      4.8f

.save v(inp) v(inn) v(clk) v(outp) v(outn)
.tran 50p {tstop+period/2}

.control
run
let vdiff = v(inp) - v(inn)
wrdata comp_trip.dat v(clk) vdiff v(outp) v(outn)
.endc

.end
