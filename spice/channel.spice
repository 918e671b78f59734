* ============================================================================
* channel.spice   One converter channel: DAC pair and comparator
* ============================================================================

.subckt channel topp topn
+ dacp_8 dacp_7 dacp_6 dacp_5 dacp_4 dacp_3 dacp_2 dacp_1 dacp_0
+ dacn_8 dacn_7 dacn_6 dacn_5 dacn_4 dacn_3 dacn_2 dacn_1 dacn_0
+ comp_clk decpb decnb vref vdda vssa

xdacp       topp dacp_8 dacp_7 dacp_6 dacp_5 dacp_4 dacp_3 dacp_2 dacp_1 dacp_0
+           vref vssa cdac
xdacn       topn dacn_8 dacn_7 dacn_6 dacn_5 dacn_4 dacn_3 dacn_2 dacn_1 dacn_0
+           vref vssa cdac
* The logic's bit stores take the buffered StrongARM outputs, which return
* high in every reset. The SR latch outputs carry only their wire load.
xcomparator topp topn comp_clk outp outn decpb decnb vdda vssa comparator

.ends channel
