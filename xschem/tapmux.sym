v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {============================================================================} -60 -720 0 0 0.1 0.1 {}
T {tapmux.sym   64-tap selector, one-hot row and column} -60 -705 0 0 0.1 0.1 {}
T {============================================================================} -60 -690 0 0 0.1 0.1 {}
L 4 -60 -660 60 -660 {}
L 4 60 -660 60 660 {}
L 4 60 660 -60 660 {}
L 4 -60 660 -60 -660 {}
T {@symname} -30 -20 0 0 0.3 0.3 {}
T {@name} -60 -680 0 0 0.2 0.2 {}
L 7 -80 640 -60 640 {}
B 5 -82.5 637.5 -77.5 642.5 {name=t0 dir=in}
T {t0} -55 634 0 0 0.12 0.12 {}
L 7 -80 620 -60 620 {}
B 5 -82.5 617.5 -77.5 622.5 {name=t1 dir=in}
T {t1} -55 614 0 0 0.12 0.12 {}
L 7 -80 600 -60 600 {}
B 5 -82.5 597.5 -77.5 602.5 {name=t2 dir=in}
T {t2} -55 594 0 0 0.12 0.12 {}
L 7 -80 580 -60 580 {}
B 5 -82.5 577.5 -77.5 582.5 {name=t3 dir=in}
T {t3} -55 574 0 0 0.12 0.12 {}
L 7 -80 560 -60 560 {}
B 5 -82.5 557.5 -77.5 562.5 {name=t4 dir=in}
T {t4} -55 554 0 0 0.12 0.12 {}
L 7 -80 540 -60 540 {}
B 5 -82.5 537.5 -77.5 542.5 {name=t5 dir=in}
T {t5} -55 534 0 0 0.12 0.12 {}
L 7 -80 520 -60 520 {}
B 5 -82.5 517.5 -77.5 522.5 {name=t6 dir=in}
T {t6} -55 514 0 0 0.12 0.12 {}
L 7 -80 500 -60 500 {}
B 5 -82.5 497.5 -77.5 502.5 {name=t7 dir=in}
T {t7} -55 494 0 0 0.12 0.12 {}
L 7 -80 480 -60 480 {}
B 5 -82.5 477.5 -77.5 482.5 {name=t8 dir=in}
T {t8} -55 474 0 0 0.12 0.12 {}
L 7 -80 460 -60 460 {}
B 5 -82.5 457.5 -77.5 462.5 {name=t9 dir=in}
T {t9} -55 454 0 0 0.12 0.12 {}
L 7 -80 440 -60 440 {}
B 5 -82.5 437.5 -77.5 442.5 {name=t10 dir=in}
T {t10} -55 434 0 0 0.12 0.12 {}
L 7 -80 420 -60 420 {}
B 5 -82.5 417.5 -77.5 422.5 {name=t11 dir=in}
T {t11} -55 414 0 0 0.12 0.12 {}
L 7 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=t12 dir=in}
T {t12} -55 394 0 0 0.12 0.12 {}
L 7 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=t13 dir=in}
T {t13} -55 374 0 0 0.12 0.12 {}
L 7 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=t14 dir=in}
T {t14} -55 354 0 0 0.12 0.12 {}
L 7 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=t15 dir=in}
T {t15} -55 334 0 0 0.12 0.12 {}
L 7 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=t16 dir=in}
T {t16} -55 314 0 0 0.12 0.12 {}
L 7 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=t17 dir=in}
T {t17} -55 294 0 0 0.12 0.12 {}
L 7 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=t18 dir=in}
T {t18} -55 274 0 0 0.12 0.12 {}
L 7 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=t19 dir=in}
T {t19} -55 254 0 0 0.12 0.12 {}
L 7 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=t20 dir=in}
T {t20} -55 234 0 0 0.12 0.12 {}
L 7 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=t21 dir=in}
T {t21} -55 214 0 0 0.12 0.12 {}
L 7 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=t22 dir=in}
T {t22} -55 194 0 0 0.12 0.12 {}
L 7 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=t23 dir=in}
T {t23} -55 174 0 0 0.12 0.12 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=t24 dir=in}
T {t24} -55 154 0 0 0.12 0.12 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t25 dir=in}
T {t25} -55 134 0 0 0.12 0.12 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=t26 dir=in}
T {t26} -55 114 0 0 0.12 0.12 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t27 dir=in}
T {t27} -55 94 0 0 0.12 0.12 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t28 dir=in}
T {t28} -55 74 0 0 0.12 0.12 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t29 dir=in}
T {t29} -55 54 0 0 0.12 0.12 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t30 dir=in}
T {t30} -55 34 0 0 0.12 0.12 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t31 dir=in}
T {t31} -55 14 0 0 0.12 0.12 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=t32 dir=in}
T {t32} -55 -6 0 0 0.12 0.12 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t33 dir=in}
T {t33} -55 -26 0 0 0.12 0.12 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=t34 dir=in}
T {t34} -55 -46 0 0 0.12 0.12 {}
L 7 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=t35 dir=in}
T {t35} -55 -66 0 0 0.12 0.12 {}
L 7 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=t36 dir=in}
T {t36} -55 -86 0 0 0.12 0.12 {}
L 7 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=t37 dir=in}
T {t37} -55 -106 0 0 0.12 0.12 {}
L 7 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=t38 dir=in}
T {t38} -55 -126 0 0 0.12 0.12 {}
L 7 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=t39 dir=in}
T {t39} -55 -146 0 0 0.12 0.12 {}
L 7 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=t40 dir=in}
T {t40} -55 -166 0 0 0.12 0.12 {}
L 7 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=t41 dir=in}
T {t41} -55 -186 0 0 0.12 0.12 {}
L 7 -80 -200 -60 -200 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=t42 dir=in}
T {t42} -55 -206 0 0 0.12 0.12 {}
L 7 -80 -220 -60 -220 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=t43 dir=in}
T {t43} -55 -226 0 0 0.12 0.12 {}
L 7 -80 -240 -60 -240 {}
B 5 -82.5 -242.5 -77.5 -237.5 {name=t44 dir=in}
T {t44} -55 -246 0 0 0.12 0.12 {}
L 7 -80 -260 -60 -260 {}
B 5 -82.5 -262.5 -77.5 -257.5 {name=t45 dir=in}
T {t45} -55 -266 0 0 0.12 0.12 {}
L 7 -80 -280 -60 -280 {}
B 5 -82.5 -282.5 -77.5 -277.5 {name=t46 dir=in}
T {t46} -55 -286 0 0 0.12 0.12 {}
L 7 -80 -300 -60 -300 {}
B 5 -82.5 -302.5 -77.5 -297.5 {name=t47 dir=in}
T {t47} -55 -306 0 0 0.12 0.12 {}
L 7 -80 -320 -60 -320 {}
B 5 -82.5 -322.5 -77.5 -317.5 {name=t48 dir=in}
T {t48} -55 -326 0 0 0.12 0.12 {}
L 7 -80 -340 -60 -340 {}
B 5 -82.5 -342.5 -77.5 -337.5 {name=t49 dir=in}
T {t49} -55 -346 0 0 0.12 0.12 {}
L 7 -80 -360 -60 -360 {}
B 5 -82.5 -362.5 -77.5 -357.5 {name=t50 dir=in}
T {t50} -55 -366 0 0 0.12 0.12 {}
L 7 -80 -380 -60 -380 {}
B 5 -82.5 -382.5 -77.5 -377.5 {name=t51 dir=in}
T {t51} -55 -386 0 0 0.12 0.12 {}
L 7 -80 -400 -60 -400 {}
B 5 -82.5 -402.5 -77.5 -397.5 {name=t52 dir=in}
T {t52} -55 -406 0 0 0.12 0.12 {}
L 7 -80 -420 -60 -420 {}
B 5 -82.5 -422.5 -77.5 -417.5 {name=t53 dir=in}
T {t53} -55 -426 0 0 0.12 0.12 {}
L 7 -80 -440 -60 -440 {}
B 5 -82.5 -442.5 -77.5 -437.5 {name=t54 dir=in}
T {t54} -55 -446 0 0 0.12 0.12 {}
L 7 -80 -460 -60 -460 {}
B 5 -82.5 -462.5 -77.5 -457.5 {name=t55 dir=in}
T {t55} -55 -466 0 0 0.12 0.12 {}
L 7 -80 -480 -60 -480 {}
B 5 -82.5 -482.5 -77.5 -477.5 {name=t56 dir=in}
T {t56} -55 -486 0 0 0.12 0.12 {}
L 7 -80 -500 -60 -500 {}
B 5 -82.5 -502.5 -77.5 -497.5 {name=t57 dir=in}
T {t57} -55 -506 0 0 0.12 0.12 {}
L 7 -80 -520 -60 -520 {}
B 5 -82.5 -522.5 -77.5 -517.5 {name=t58 dir=in}
T {t58} -55 -526 0 0 0.12 0.12 {}
L 7 -80 -540 -60 -540 {}
B 5 -82.5 -542.5 -77.5 -537.5 {name=t59 dir=in}
T {t59} -55 -546 0 0 0.12 0.12 {}
L 7 -80 -560 -60 -560 {}
B 5 -82.5 -562.5 -77.5 -557.5 {name=t60 dir=in}
T {t60} -55 -566 0 0 0.12 0.12 {}
L 7 -80 -580 -60 -580 {}
B 5 -82.5 -582.5 -77.5 -577.5 {name=t61 dir=in}
T {t61} -55 -586 0 0 0.12 0.12 {}
L 7 -80 -600 -60 -600 {}
B 5 -82.5 -602.5 -77.5 -597.5 {name=t62 dir=in}
T {t62} -55 -606 0 0 0.12 0.12 {}
L 7 -80 -620 -60 -620 {}
B 5 -82.5 -622.5 -77.5 -617.5 {name=t63 dir=in}
T {t63} -55 -626 0 0 0.12 0.12 {}
L 7 60 180 80 180 {}
B 5 77.5 177.5 82.5 182.5 {name=cb0 dir=in}
T {cb0} 55 174 0 1 0.12 0.12 {}
L 7 60 200 80 200 {}
B 5 77.5 197.5 82.5 202.5 {name=cb1 dir=in}
T {cb1} 55 194 0 1 0.12 0.12 {}
L 7 60 220 80 220 {}
B 5 77.5 217.5 82.5 222.5 {name=cb2 dir=in}
T {cb2} 55 214 0 1 0.12 0.12 {}
L 7 60 240 80 240 {}
B 5 77.5 237.5 82.5 242.5 {name=cb3 dir=in}
T {cb3} 55 234 0 1 0.12 0.12 {}
L 7 60 260 80 260 {}
B 5 77.5 257.5 82.5 262.5 {name=cb4 dir=in}
T {cb4} 55 254 0 1 0.12 0.12 {}
L 7 60 280 80 280 {}
B 5 77.5 277.5 82.5 282.5 {name=cb5 dir=in}
T {cb5} 55 274 0 1 0.12 0.12 {}
L 7 60 300 80 300 {}
B 5 77.5 297.5 82.5 302.5 {name=cb6 dir=in}
T {cb6} 55 294 0 1 0.12 0.12 {}
L 7 60 320 80 320 {}
B 5 77.5 317.5 82.5 322.5 {name=cb7 dir=in}
T {cb7} 55 314 0 1 0.12 0.12 {}
L 7 60 340 80 340 {}
B 5 77.5 337.5 82.5 342.5 {name=rb0 dir=in}
T {rb0} 55 334 0 1 0.12 0.12 {}
L 7 60 360 80 360 {}
B 5 77.5 357.5 82.5 362.5 {name=rb1 dir=in}
T {rb1} 55 354 0 1 0.12 0.12 {}
L 7 60 380 80 380 {}
B 5 77.5 377.5 82.5 382.5 {name=rb2 dir=in}
T {rb2} 55 374 0 1 0.12 0.12 {}
L 7 60 400 80 400 {}
B 5 77.5 397.5 82.5 402.5 {name=rb3 dir=in}
T {rb3} 55 394 0 1 0.12 0.12 {}
L 7 60 420 80 420 {}
B 5 77.5 417.5 82.5 422.5 {name=rb4 dir=in}
T {rb4} 55 414 0 1 0.12 0.12 {}
L 7 60 440 80 440 {}
B 5 77.5 437.5 82.5 442.5 {name=rb5 dir=in}
T {rb5} 55 434 0 1 0.12 0.12 {}
L 7 60 460 80 460 {}
B 5 77.5 457.5 82.5 462.5 {name=rb6 dir=in}
T {rb6} 55 454 0 1 0.12 0.12 {}
L 7 60 480 80 480 {}
B 5 77.5 477.5 82.5 482.5 {name=rb7 dir=in}
T {rb7} 55 474 0 1 0.12 0.12 {}
L 7 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
T {out} 55 -26 0 1 0.12 0.12 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=outref dir=out}
T {outref} 55 14 0 1 0.12 0.12 {}
L 7 60 -620 80 -620 {}
B 5 77.5 -622.5 82.5 -617.5 {name=vdda dir=inout}
T {vdda} 55 -626 0 1 0.12 0.12 {}
L 7 60 640 80 640 {}
B 5 77.5 637.5 82.5 642.5 {name=vssa dir=inout}
T {vssa} 55 634 0 1 0.12 0.12 {}
