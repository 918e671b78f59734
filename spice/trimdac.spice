* ============================================================================
* trimdac.spice   Trim DAC: resistor string, tap mux, Vctrl buffers
* ============================================================================

.subckt trimdac cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vctrl1 vctrl2 vdda vssa

* ----------------------------------------------------------------------------
* Resistor string and tap selection
* ----------------------------------------------------------------------------

xstring vdda vssa
+ t0  t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ rstring

* Code = 8 x row + column, each a one-hot line, low when selected (cb for the
* column, rb for the row). Channel 1 always reads tap 32 through outref, a
* copy of one mux path.
xmux
+ t0  t1  t2  t3  t4  t5  t6  t7  t8  t9  t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 tap2 tap1 vdda vssa
+ tapmux

* ----------------------------------------------------------------------------
* Buffers, one a channel, identical
* ----------------------------------------------------------------------------

xbuf1 tap1 vctrl1 vdda vssa fvf
xbuf2 tap2 vctrl2 vdda vssa fvf

.ends trimdac
