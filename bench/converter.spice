* ============================================================================
* converter.spice   Converter fixture shared by full, gain and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdda_src vdda_s 0      {vdd}
rdda     vdda_s vdda   1
vccd_src vccd_s 0      {vdd}
rccd     vccd_s vccd   1
rssa     vssa   0      1
rssd     vssd   0      1
vref_src vref_s 0      {vref}
rref     vref_s vref   10

* ----------------------------------------------------------------------------
* Clocks, 50 Ohm and 100 ps edges
* ----------------------------------------------------------------------------

* clk rises at 0.15 ns + n 6.25 ns; ck1 falls 4.7 ns after the rise at 25.15 ns
vclk_src clk_s  0      pulse(0 {vdd} 0.1n 100p 100p 3.025n 6.25n)
rclk     clk_s  clk    50
vck1_src ck1_s  0      pulse(0 {vdd} 4.8n 100p 100p 24.9n 100n)
rck1     ck1_s  ck1    50
vck2_src ck2_s  0      pulse(0 {vdd} 54.8n 100p 100p 24.9n 100n)
rck2     ck2_s  ck2    50
vrst_src rst_s  0      pwl(0 0 10n 0 10.1n {vdd})
rrst     rst_s  rst_n  50

* ----------------------------------------------------------------------------
* Trim inputs held low, register at its reset code 32 (mid-code)
* ----------------------------------------------------------------------------

vtrim_src trim_s   0         0
rtrim_in5 trim_s   trim_in_5 50
rtrim_in4 trim_s   trim_in_4 50
rtrim_in3 trim_s   trim_in_3 50
rtrim_in2 trim_s   trim_in_2 50
rtrim_in1 trim_s   trim_in_1 50
rtrim_in0 trim_s   trim_in_0 50
rtrim_ld  trim_s   trim_load 50

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xdut vinp vinn clk ck1 ck2 rst_n
+ trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0 trim_load
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_9 code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ valid1 valid2
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch
+ vref vdda vssa vccd vssd almtic

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* One mismatch sample's operating point came out of gmin stepping with a
* comparator's output latch between its states, and its first conversion was
* wrong. The latches are steered to a rest state here.
.nodeset v(xdut.xch1.outp)={vdd} v(xdut.xch1.outn)=0
.nodeset v(xdut.xch2.outp)={vdd} v(xdut.xch2.outn)=0

* Some samples' operating points came out of gmin stepping with the string
* near vdda and the Vctrl buffers off their loop, not a solution, and Vctrl
* was still 0.3 V off 300 ns later. Three taps are steered to their share of
* the supply, and Vctrl and the buffers' loop nodes near their tt values.
.nodeset v(xdut.xtrim.t0)={286/420*vdd} v(xdut.xtrim.t32)={318/420*vdd} v(xdut.xtrim.t63)={349/420*vdd}
.nodeset v(xdut.vctrl1)={318/420*vdd} v(xdut.vctrl2)={318/420*vdd}
.nodeset v(xdut.xtrim.xbuf1.am)={0.57*vdd} v(xdut.xtrim.xbuf1.o1)={0.57*vdd}
+ v(xdut.xtrim.xbuf1.x)={0.41*vdd} v(xdut.xtrim.xbuf1.tail)={0.3*vdd}
.nodeset v(xdut.xtrim.xbuf2.am)={0.57*vdd} v(xdut.xtrim.xbuf2.o1)={0.57*vdd}
+ v(xdut.xtrim.xbuf2.x)={0.41*vdd} v(xdut.xtrim.xbuf2.tail)={0.3*vdd}

* ----------------------------------------------------------------------------
* Output pin loads, 20 fF each
* ----------------------------------------------------------------------------

ccode1_9 code1_9 0 20f
ccode1_8 code1_8 0 20f
ccode1_7 code1_7 0 20f
ccode1_6 code1_6 0 20f
ccode1_5 code1_5 0 20f
ccode1_4 code1_4 0 20f
ccode1_3 code1_3 0 20f
ccode1_2 code1_2 0 20f
ccode1_1 code1_1 0 20f
ccode1_0 code1_0 0 20f
ccode2_9 code2_9 0 20f
ccode2_8 code2_8 0 20f
ccode2_7 code2_7 0 20f
ccode2_6 code2_6 0 20f
ccode2_5 code2_5 0 20f
ccode2_4 code2_4 0 20f
ccode2_3 code2_3 0 20f
ccode2_2 code2_2 0 20f
ccode2_1 code2_1 0 20f
ccode2_0 code2_0 0 20f
cvalid1  valid1  0 20f
cvalid2  valid2  0 20f
cdout_9  dout_9  0 20f
cdout_8  dout_8  0 20f
cdout_7  dout_7  0 20f
cdout_6  dout_6  0 20f
cdout_5  dout_5  0 20f
cdout_4  dout_4  0 20f
cdout_3  dout_3  0 20f
cdout_2  dout_2  0 20f
cdout_1  dout_1  0 20f
cdout_0  dout_0  0 20f
cdvalid  dvalid  0 20f
cdch     dch     0 20f
