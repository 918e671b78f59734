* ============================================================================
* almtic_logic_cosim.spice   SAR logic in Icarus through d_cosim
* ============================================================================

* Same ports as the synthesised netlist, so a deck includes either one.
.subckt almtic_logic clk rst_n ck1 ck2
+ trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0 trim_load
+ decision1_pb decision1_nb decision2_pb decision2_nb
+ comp_clk1 comp_clk2
+ dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+ dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0
+ dac2_p_8 dac2_p_7 dac2_p_6 dac2_p_5 dac2_p_4 dac2_p_3 dac2_p_2 dac2_p_1 dac2_p_0
+ dac2_n_8 dac2_n_7 dac2_n_6 dac2_n_5 dac2_n_4 dac2_n_3 dac2_n_2 dac2_n_1 dac2_n_0
+ code1_9 code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0
+ code2_9 code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ valid1 valid2
+ trim_col_n_7 trim_col_n_6 trim_col_n_5 trim_col_n_4 trim_col_n_3 trim_col_n_2 trim_col_n_1 trim_col_n_0
+ trim_row_n_7 trim_row_n_6 trim_row_n_5 trim_row_n_4 trim_row_n_3 trim_row_n_2 trim_row_n_1 trim_row_n_0
+ dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch
+ vccd vssd

* ----------------------------------------------------------------------------
* Receivers
* ----------------------------------------------------------------------------

* The clock receiver and the co-simulation delay every output of a clock edge
* by 0.36 ns, the comparator clock too. A decision reaches its DAC output
* through its open bit store after the two 50 ps delays alone, faster than
* in the gate netlist, so this view serves logic runs only.
aclock  [clk] [d_clk] logic_clock
areceive [rst_n ck1 ck2 trim_in_5 trim_in_4 trim_in_3 trim_in_2 trim_in_1 trim_in_0 trim_load
+         decision1_pb decision1_nb decision2_pb decision2_nb]
+        [d_rst_n d_ck1 d_ck2 d_trim_in_5 d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0 d_trim_load
+         d_decision1_pb d_decision1_nb d_decision2_pb d_decision2_nb] logic_input

* ----------------------------------------------------------------------------
* RTL
* ----------------------------------------------------------------------------

alogic [d_clk d_rst_n d_ck1 d_ck2 d_trim_in_5 d_trim_in_4 d_trim_in_3 d_trim_in_2 d_trim_in_1 d_trim_in_0
+  d_trim_load d_decision1_pb d_decision1_nb d_decision2_pb d_decision2_nb]
+ [d_comp_clk1 d_dac1_p_8 d_dac1_p_7 d_dac1_p_6 d_dac1_p_5 d_dac1_p_4 d_dac1_p_3 d_dac1_p_2 d_dac1_p_1 d_dac1_p_0
+  d_dac1_n_8 d_dac1_n_7 d_dac1_n_6 d_dac1_n_5 d_dac1_n_4 d_dac1_n_3 d_dac1_n_2 d_dac1_n_1 d_dac1_n_0 d_code1_9
+  d_code1_8 d_code1_7 d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_valid1
+  d_comp_clk2 d_dac2_p_8 d_dac2_p_7 d_dac2_p_6 d_dac2_p_5 d_dac2_p_4 d_dac2_p_3 d_dac2_p_2 d_dac2_p_1 d_dac2_p_0
+  d_dac2_n_8 d_dac2_n_7 d_dac2_n_6 d_dac2_n_5 d_dac2_n_4 d_dac2_n_3 d_dac2_n_2 d_dac2_n_1 d_dac2_n_0 d_code2_9
+  d_code2_8 d_code2_7 d_code2_6 d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_valid2
+  d_trim_col_n_7 d_trim_col_n_6 d_trim_col_n_5 d_trim_col_n_4 d_trim_col_n_3 d_trim_col_n_2 d_trim_col_n_1 d_trim_col_n_0
+  d_trim_row_n_7 d_trim_row_n_6 d_trim_row_n_5 d_trim_row_n_4 d_trim_row_n_3 d_trim_row_n_2 d_trim_row_n_1 d_trim_row_n_0
+  d_dout_9 d_dout_8 d_dout_7 d_dout_6
+  d_dout_5 d_dout_4 d_dout_3 d_dout_2 d_dout_1 d_dout_0 d_dvalid d_dch] logic_rtl

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------

adrive [d_comp_clk1 d_dac1_p_8 d_dac1_p_7 d_dac1_p_6 d_dac1_p_5 d_dac1_p_4 d_dac1_p_3 d_dac1_p_2 d_dac1_p_1 d_dac1_p_0
+  d_dac1_n_8 d_dac1_n_7 d_dac1_n_6 d_dac1_n_5 d_dac1_n_4 d_dac1_n_3 d_dac1_n_2 d_dac1_n_1 d_dac1_n_0 d_code1_9
+  d_code1_8 d_code1_7 d_code1_6 d_code1_5 d_code1_4 d_code1_3 d_code1_2 d_code1_1 d_code1_0 d_valid1
+  d_comp_clk2 d_dac2_p_8 d_dac2_p_7 d_dac2_p_6 d_dac2_p_5 d_dac2_p_4 d_dac2_p_3 d_dac2_p_2 d_dac2_p_1 d_dac2_p_0
+  d_dac2_n_8 d_dac2_n_7 d_dac2_n_6 d_dac2_n_5 d_dac2_n_4 d_dac2_n_3 d_dac2_n_2 d_dac2_n_1 d_dac2_n_0 d_code2_9
+  d_code2_8 d_code2_7 d_code2_6 d_code2_5 d_code2_4 d_code2_3 d_code2_2 d_code2_1 d_code2_0 d_valid2
+  d_trim_col_n_7 d_trim_col_n_6 d_trim_col_n_5 d_trim_col_n_4 d_trim_col_n_3 d_trim_col_n_2 d_trim_col_n_1 d_trim_col_n_0
+  d_trim_row_n_7 d_trim_row_n_6 d_trim_row_n_5 d_trim_row_n_4 d_trim_row_n_3 d_trim_row_n_2 d_trim_row_n_1 d_trim_row_n_0
+  d_dout_9 d_dout_8 d_dout_7 d_dout_6
+  d_dout_5 d_dout_4 d_dout_3 d_dout_2 d_dout_1 d_dout_0 d_dvalid d_dch]
+ [comp_clk1 dac1_p_8 dac1_p_7 dac1_p_6 dac1_p_5 dac1_p_4 dac1_p_3 dac1_p_2 dac1_p_1 dac1_p_0
+  dac1_n_8 dac1_n_7 dac1_n_6 dac1_n_5 dac1_n_4 dac1_n_3 dac1_n_2 dac1_n_1 dac1_n_0 code1_9
+  code1_8 code1_7 code1_6 code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 valid1
+  comp_clk2 dac2_p_8 dac2_p_7 dac2_p_6 dac2_p_5 dac2_p_4 dac2_p_3 dac2_p_2 dac2_p_1 dac2_p_0
+  dac2_n_8 dac2_n_7 dac2_n_6 dac2_n_5 dac2_n_4 dac2_n_3 dac2_n_2 dac2_n_1 dac2_n_0 code2_9
+  code2_8 code2_7 code2_6 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0 valid2
+  trim_col_n_7 trim_col_n_6 trim_col_n_5 trim_col_n_4 trim_col_n_3 trim_col_n_2 trim_col_n_1 trim_col_n_0
+  trim_row_n_7 trim_row_n_6 trim_row_n_5 trim_row_n_4 trim_row_n_3 trim_row_n_2 trim_row_n_1 trim_row_n_0
+  dout_9 dout_8 dout_7 dout_6
+  dout_5 dout_4 dout_3 dout_2 dout_1 dout_0 dvalid dch] logic_output

* ----------------------------------------------------------------------------
* Models
* ----------------------------------------------------------------------------

.model logic_clock  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.31n fall_delay=0.31n)
.model logic_input  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p  fall_delay=50p)
.model logic_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p)
.model logic_rtl    d_cosim    (simulation="ivlng" sim_args=["$ROOT/build/rtl/almtic_cosim.vvp"] delay=50p)

.ends almtic_logic
