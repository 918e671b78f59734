* ============================================================================
* almtic.spice   Almtic top level, two interleaved SAR channels
* ============================================================================

.include sampler.spice
.include channel.spice
.include trimdac.spice

* The logic, almtic_logic, comes from almtic_logic_cosim.spice (RTL) or from
* the synthesised netlist, and the deck includes the one it wants.
.subckt almtic vinp vinn clk ck1 ck2 rst_n
+ trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0 trim_load
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_9 code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ valid1 valid2
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch
+ vref vdda vssa vccd vssd

* ----------------------------------------------------------------------------
* Sampling switches and trim path
* ----------------------------------------------------------------------------

xsampler vinp vinn ck1 ck2 vctrl1 vctrl2 top1p top1n top2p top2n vdda vssa sampler
xtrim    cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+        rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa trimdac

* ----------------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------------

xch1 top1p top1n
+ dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+ dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0
+ comp_clk1 dec1pb dec1nb vref vdda vssa channel

xch2 top2p top2n
+ dac2_p_8 dac2_p_7 dac2_p_6 dac2_p_5 dac2_p_4 dac2_p_3 dac2_p_2 dac2_p_1 dac2_p_0
+ dac2_n_8 dac2_n_7 dac2_n_6 dac2_n_5 dac2_n_4 dac2_n_3 dac2_n_2 dac2_n_1 dac2_n_0
+ comp_clk2 dec2pb dec2nb vref vdda vssa channel

* ----------------------------------------------------------------------------
* SAR logic
* ----------------------------------------------------------------------------

xlogic clk rst_n ck1 ck2
+ trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0 trim_load
+ dec1pb dec1nb dec2pb dec2nb comp_clk1 comp_clk2
+ dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+ dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0
+ dac2_p_8 dac2_p_7 dac2_p_6 dac2_p_5 dac2_p_4 dac2_p_3 dac2_p_2 dac2_p_1 dac2_p_0
+ dac2_n_8 dac2_n_7 dac2_n_6 dac2_n_5 dac2_n_4 dac2_n_3 dac2_n_2 dac2_n_1 dac2_n_0
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_9 code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ valid1 valid2
+ cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0
+ rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch
+ vccd vssd almtic_logic

* ----------------------------------------------------------------------------
* Reference decoupling
* ----------------------------------------------------------------------------

* 55 plates of 30 x 30 um, 100 pF, hold vref within 0.5 LSB at each decision
xcref vref vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

.ends almtic
