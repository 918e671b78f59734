Almtic logic alone, comparators tied
* ============================================================================
* logic_alone.sp   Both logic views with fixed comparator outputs
* ============================================================================

.param vdd=1.8
.include LOGIC

vclk clk   0 pulse(0 1.8 0.1n 100p 100p 3.025n 6.25n)
vck1 ck1   0 pulse(0 1.8 4.8n 100p 100p 24.9n 100n)
vck2 ck2   0 pulse(0 1.8 54.8n 100p 100p 24.9n 100n)
vrst rst_n 0 pwl(0 0 10n 0 10.1n 1.8)
* decisions are active low: channel 1 always p, channel 2 always n
vc1p c1p   0 0
vc1n c1n   0 1.8
vc2p c2p   0 1.8
vc2n c2n   0 0
vccd vccd  0 1.8

* trim code 31, every bit unlike the reset code, offered from the start and
* loaded by the one clk edge at 150.15 ns
vti5 ti5   0 0
vti4 ti4   0 1.8
vti3 ti3   0 1.8
vti2 ti2   0 1.8
vti1 ti1   0 1.8
vti0 ti0   0 1.8
vtld tld   0 pwl(0 0 147n 0 147.1n 1.8 152n 1.8 152.1n 0)

xlogic clk rst_n ck1 ck2 ti5 ti4 ti3 ti2 ti1 ti0 tld c1p c1n c2p c2n cc1 cc2
+ d1p8 d1p7 d1p6 d1p5 d1p4 d1p3 d1p2 d1p1 d1p0 d1n8 d1n7 d1n6 d1n5 d1n4 d1n3 d1n2 d1n1 d1n0
+ d2p8 d2p7 d2p6 d2p5 d2p4 d2p3 d2p2 d2p1 d2p0 d2n8 d2n7 d2n6 d2n5 d2n4 d2n3 d2n2 d2n1 d2n0
+ c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 v1 v2
+ cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 rn7 rn6 rn5 rn4 rn3 rn2 rn1 rn0
+ o9 o8 o7 o6 o5 o4 o3 o2 o1 o0 ov och vccd 0
+ almtic_logic

.tran 0.25n 300n
.control
run
meas tran clk_to_comp_clk trig v(clk) val=0.9 rise=7 targ v(cc1) val=0.9 rise=1
eprvcd xlogic.INNERd_valid1 xlogic.INNERd_valid2
+ xlogic.INNERd_code1_9 xlogic.INNERd_code1_8 xlogic.INNERd_code1_7 xlogic.INNERd_code1_6 xlogic.INNERd_code1_5
+ xlogic.INNERd_code1_4 xlogic.INNERd_code1_3 xlogic.INNERd_code1_2 xlogic.INNERd_code1_1 xlogic.INNERd_code1_0
+ xlogic.INNERd_code2_9 xlogic.INNERd_code2_8 xlogic.INNERd_code2_7 xlogic.INNERd_code2_6 xlogic.INNERd_code2_5
+ xlogic.INNERd_code2_4 xlogic.INNERd_code2_3 xlogic.INNERd_code2_2 xlogic.INNERd_code2_1 xlogic.INNERd_code2_0 > codes.vcd
eprvcd xlogic.INNERd_dvalid xlogic.INNERd_dch
+ xlogic.INNERd_dout_9 xlogic.INNERd_dout_8 xlogic.INNERd_dout_7 xlogic.INNERd_dout_6 xlogic.INNERd_dout_5
+ xlogic.INNERd_dout_4 xlogic.INNERd_dout_3 xlogic.INNERd_dout_2 xlogic.INNERd_dout_1 xlogic.INNERd_dout_0
+ xlogic.INNERd_trim_col_n_7 xlogic.INNERd_trim_col_n_6 xlogic.INNERd_trim_col_n_5 xlogic.INNERd_trim_col_n_4
+ xlogic.INNERd_trim_col_n_3 xlogic.INNERd_trim_col_n_2 xlogic.INNERd_trim_col_n_1 xlogic.INNERd_trim_col_n_0
+ xlogic.INNERd_trim_row_n_7 xlogic.INNERd_trim_row_n_6 xlogic.INNERd_trim_row_n_5 xlogic.INNERd_trim_row_n_4
+ xlogic.INNERd_trim_row_n_3 xlogic.INNERd_trim_row_n_2 xlogic.INNERd_trim_row_n_1 xlogic.INNERd_trim_row_n_0 > stream.vcd
.endc
.end
