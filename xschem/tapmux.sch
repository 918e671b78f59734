v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================} -640 -2840 0 0 0.3 0.3 {}
T {tapmux.sch   64-tap PMOS selector, one-hot row and column} -640 -2800 0 0 0.5 0.5 {}
T {============================================================================} -640 -2750 0 0 0.3 0.3 {}
T {ports} -640 -2660 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -2600 0 0 {name=p1 lab=t0}
C {devices/ipin.sym} -600 -2570 0 0 {name=p2 lab=t1}
C {devices/ipin.sym} -600 -2540 0 0 {name=p3 lab=t2}
C {devices/ipin.sym} -600 -2510 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} -600 -2480 0 0 {name=p5 lab=t4}
C {devices/ipin.sym} -600 -2450 0 0 {name=p6 lab=t5}
C {devices/ipin.sym} -600 -2420 0 0 {name=p7 lab=t6}
C {devices/ipin.sym} -600 -2390 0 0 {name=p8 lab=t7}
C {devices/ipin.sym} -600 -2360 0 0 {name=p9 lab=t8}
C {devices/ipin.sym} -600 -2330 0 0 {name=p10 lab=t9}
C {devices/ipin.sym} -600 -2300 0 0 {name=p11 lab=t10}
C {devices/ipin.sym} -600 -2270 0 0 {name=p12 lab=t11}
C {devices/ipin.sym} -600 -2240 0 0 {name=p13 lab=t12}
C {devices/ipin.sym} -600 -2210 0 0 {name=p14 lab=t13}
C {devices/ipin.sym} -600 -2180 0 0 {name=p15 lab=t14}
C {devices/ipin.sym} -600 -2150 0 0 {name=p16 lab=t15}
C {devices/ipin.sym} -600 -2120 0 0 {name=p17 lab=t16}
C {devices/ipin.sym} -600 -2090 0 0 {name=p18 lab=t17}
C {devices/ipin.sym} -600 -2060 0 0 {name=p19 lab=t18}
C {devices/ipin.sym} -600 -2030 0 0 {name=p20 lab=t19}
C {devices/ipin.sym} -600 -2000 0 0 {name=p21 lab=t20}
C {devices/ipin.sym} -600 -1970 0 0 {name=p22 lab=t21}
C {devices/ipin.sym} -600 -1940 0 0 {name=p23 lab=t22}
C {devices/ipin.sym} -600 -1910 0 0 {name=p24 lab=t23}
C {devices/ipin.sym} -600 -1880 0 0 {name=p25 lab=t24}
C {devices/ipin.sym} -600 -1850 0 0 {name=p26 lab=t25}
C {devices/ipin.sym} -600 -1820 0 0 {name=p27 lab=t26}
C {devices/ipin.sym} -600 -1790 0 0 {name=p28 lab=t27}
C {devices/ipin.sym} -600 -1760 0 0 {name=p29 lab=t28}
C {devices/ipin.sym} -600 -1730 0 0 {name=p30 lab=t29}
C {devices/ipin.sym} -600 -1700 0 0 {name=p31 lab=t30}
C {devices/ipin.sym} -600 -1670 0 0 {name=p32 lab=t31}
C {devices/ipin.sym} -600 -1640 0 0 {name=p33 lab=t32}
C {devices/ipin.sym} -600 -1610 0 0 {name=p34 lab=t33}
C {devices/ipin.sym} -600 -1580 0 0 {name=p35 lab=t34}
C {devices/ipin.sym} -600 -1550 0 0 {name=p36 lab=t35}
C {devices/ipin.sym} -600 -1520 0 0 {name=p37 lab=t36}
C {devices/ipin.sym} -600 -1490 0 0 {name=p38 lab=t37}
C {devices/ipin.sym} -600 -1460 0 0 {name=p39 lab=t38}
C {devices/ipin.sym} -600 -1430 0 0 {name=p40 lab=t39}
C {devices/ipin.sym} -600 -1400 0 0 {name=p41 lab=t40}
C {devices/ipin.sym} -600 -1370 0 0 {name=p42 lab=t41}
C {devices/ipin.sym} -600 -1340 0 0 {name=p43 lab=t42}
C {devices/ipin.sym} -600 -1310 0 0 {name=p44 lab=t43}
C {devices/ipin.sym} -600 -1280 0 0 {name=p45 lab=t44}
C {devices/ipin.sym} -600 -1250 0 0 {name=p46 lab=t45}
C {devices/ipin.sym} -600 -1220 0 0 {name=p47 lab=t46}
C {devices/ipin.sym} -600 -1190 0 0 {name=p48 lab=t47}
C {devices/ipin.sym} -600 -1160 0 0 {name=p49 lab=t48}
C {devices/ipin.sym} -600 -1130 0 0 {name=p50 lab=t49}
C {devices/ipin.sym} -600 -1100 0 0 {name=p51 lab=t50}
C {devices/ipin.sym} -600 -1070 0 0 {name=p52 lab=t51}
C {devices/ipin.sym} -600 -1040 0 0 {name=p53 lab=t52}
C {devices/ipin.sym} -600 -1010 0 0 {name=p54 lab=t53}
C {devices/ipin.sym} -600 -980 0 0 {name=p55 lab=t54}
C {devices/ipin.sym} -600 -950 0 0 {name=p56 lab=t55}
C {devices/ipin.sym} -600 -920 0 0 {name=p57 lab=t56}
C {devices/ipin.sym} -600 -890 0 0 {name=p58 lab=t57}
C {devices/ipin.sym} -600 -860 0 0 {name=p59 lab=t58}
C {devices/ipin.sym} -600 -830 0 0 {name=p60 lab=t59}
C {devices/ipin.sym} -600 -800 0 0 {name=p61 lab=t60}
C {devices/ipin.sym} -600 -770 0 0 {name=p62 lab=t61}
C {devices/ipin.sym} -600 -740 0 0 {name=p63 lab=t62}
C {devices/ipin.sym} -600 -710 0 0 {name=p64 lab=t63}
C {devices/ipin.sym} -600 -680 0 0 {name=p65 lab=cb0}
C {devices/ipin.sym} -600 -650 0 0 {name=p66 lab=cb1}
C {devices/ipin.sym} -600 -620 0 0 {name=p67 lab=cb2}
C {devices/ipin.sym} -600 -590 0 0 {name=p68 lab=cb3}
C {devices/ipin.sym} -600 -560 0 0 {name=p69 lab=cb4}
C {devices/ipin.sym} -600 -530 0 0 {name=p70 lab=cb5}
C {devices/ipin.sym} -600 -500 0 0 {name=p71 lab=cb6}
C {devices/ipin.sym} -600 -470 0 0 {name=p72 lab=cb7}
C {devices/ipin.sym} -600 -440 0 0 {name=p73 lab=rb0}
C {devices/ipin.sym} -600 -410 0 0 {name=p74 lab=rb1}
C {devices/ipin.sym} -600 -380 0 0 {name=p75 lab=rb2}
C {devices/ipin.sym} -600 -350 0 0 {name=p76 lab=rb3}
C {devices/ipin.sym} -600 -320 0 0 {name=p77 lab=rb4}
C {devices/ipin.sym} -600 -290 0 0 {name=p78 lab=rb5}
C {devices/ipin.sym} -600 -260 0 0 {name=p79 lab=rb6}
C {devices/ipin.sym} -600 -230 0 0 {name=p80 lab=rb7}
C {devices/opin.sym} -600 -200 0 0 {name=p81 lab=out}
C {devices/opin.sym} -600 -170 0 0 {name=p82 lab=outref}
C {devices/iopin.sym} -600 -140 0 0 {name=p83 lab=vdda}
C {devices/iopin.sym} -600 -110 0 0 {name=p84 lab=vssa}
T {Code = 8 x row + column. Column line cb[c] low joins tap 8r + c to row bus r[r] in
every row at once; row line rb[r] low joins that bus to out. Two switches in series
from any tap, and no decoder here: the SAR logic registers the one-hot lines.} 0 -2660 0 0 0.3 0.3 {}
T {Every switch is a minimum PMOS with its gate at a rail. The taps sit at 0.68 to
0.83 of vdda, where a PMOS conducts on its own, so the mux needs no NMOS. No DC
current flows through it, so its resistance only sets settling.} 0 -2540 0 0 0.2 0.2 {}
T {columns: 64 taps to the row buses r[7:0]} 0 -2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -2160 0 0 {name=MC[63:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -2130 0 1 {name=lcd lab=t63,t62,t61,t60,t59,t58,t57,t56,t55,t54,t53,t52,t51,t50,t49,t48,t47,t46,t45,t44,t43,t42,t41,t40,t39,t38,t37,t36,t35,t34,t33,t32,t31,t30,t29,t28,t27,t26,t25,t24,t23,t22,t21,t20,t19,t18,t17,t16,t15,t14,t13,t12,t11,t10,t9,t8,t7,t6,t5,t4,t3,t2,t1,t0}
C {devices/lab_pin.sym} 0 -2160 0 0 {name=lcg lab=cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0,cb7,cb6,cb5,cb4,cb3,cb2,cb1,cb0}
C {devices/lab_pin.sym} 40 -2190 0 1 {name=lcs lab=r[7],r[7],r[7],r[7],r[7],r[7],r[7],r[7],r[6],r[6],r[6],r[6],r[6],r[6],r[6],r[6],r[5],r[5],r[5],r[5],r[5],r[5],r[5],r[5],r[4],r[4],r[4],r[4],r[4],r[4],r[4],r[4],r[3],r[3],r[3],r[3],r[3],r[3],r[3],r[3],r[2],r[2],r[2],r[2],r[2],r[2],r[2],r[2],r[1],r[1],r[1],r[1],r[1],r[1],r[1],r[1],r[0],r[0],r[0],r[0],r[0],r[0],r[0],r[0]}
C {devices/lab_pin.sym} 40 -2160 0 1 {name=lcb lab=vdda}
T {rows: buses to out} 700 -2420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -2160 0 0 {name=MR[7:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -2130 0 1 {name=lrd lab=r[7:0]}
C {devices/lab_pin.sym} 700 -2160 0 0 {name=lrg lab=rb7,rb6,rb5,rb4,rb3,rb2,rb1,rb0}
C {devices/lab_pin.sym} 740 -2190 0 1 {name=lrs lab=out}
C {devices/lab_pin.sym} 740 -2160 0 1 {name=lrb lab=vdda}
T {channel 1 path: two gates held on from t32} 0 -1660 0 0 0.3 0.3 {}
T {Same size and count as a selected path, so outref has the source resistance
that out has at any code. The off switches on out and the row buses leak
picoamps with their gates at least 0.3 V above the taps, so the copy leaves them out.} 0 -1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -1360 0 0 {name=MPR[1:0] L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 40 -1330 0 1 {name=lrpd lab=t32,rr}
C {devices/lab_pin.sym} 0 -1360 0 0 {name=lrpg lab=vssa}
C {devices/lab_pin.sym} 40 -1390 0 1 {name=lrps lab=rr,outref}
C {devices/lab_pin.sym} 40 -1360 0 1 {name=lrpb lab=vdda}
T {wire loads, estimated until drawn} 2300 -1660 0 0 0.3 0.3 {}
T {output runs to the buffers, about 40 um each} 2300 -1620 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 -1500 0 0 {name=Cwire_out value=6f m=1}
C {devices/lab_pin.sym} 2300 -1530 0 0 {name=lwo1 lab=out}
C {devices/lab_pin.sym} 2300 -1470 0 0 {name=lwo2 lab=vssa}
C {devices/capa.sym} 2500 -1500 0 0 {name=Cwire_outref value=6f m=1}
C {devices/lab_pin.sym} 2500 -1530 0 0 {name=lwr1 lab=outref}
C {devices/lab_pin.sym} 2500 -1470 0 0 {name=lwr2 lab=vssa}
