v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================} -460 -1000 0 0 0.3 0.3 {}
T {fvf.sch   Vctrl buffer, error amplifier around a PMOS FVF} -460 -960 0 0 0.5 0.5 {}
T {============================================================================} -460 -910 0 0 0.3 0.3 {}
T {ports} -460 -860 0 0 0.3 0.3 {}
C {devices/ipin.sym} -420 -820 0 0 {name=p1 lab=vin}
C {devices/opin.sym} -420 -790 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -420 -760 0 0 {name=p3 lab=vdda}
C {devices/iopin.sym} -420 -730 0 0 {name=p4 lab=vssa}
T {bias core, about 1.7 uA a branch} 0 -860 0 0 0.3 0.3 {}
T {Beta multiplier: MB2 is four times MB1 and RB sets the current.
nb feeds every NMOS current source of the cell.} 0 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MB1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lb1d lab=nb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lb1g lab=nb}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lb1s lab=vssa}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lb1b lab=vssa}
T {unit device} -60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MB2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -630 0 1 {name=lb2d lab=pb}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lb2g lab=nb}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lb2s lab=rs}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lb2b lab=vssa}
T {four units, K = 4} 160 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=RB W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -630 0 0 {name=lrb1 lab=rs}
C {devices/lab_pin.sym} 400 -570 0 0 {name=lrb2 lab=vssa}
C {devices/lab_pin.sym} 380 -600 0 0 {name=lrb3 lab=vssa}
T {29 kOhm, sets 1.7 uA} 360 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -740 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -710 0 1 {name=lb3d lab=nb}
C {devices/lab_pin.sym} -20 -740 0 0 {name=lb3g lab=pb}
C {devices/lab_pin.sym} 20 -770 0 1 {name=lb3s lab=vdda}
C {devices/lab_pin.sym} 20 -740 0 1 {name=lb3b lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 200 -740 0 0 {name=MB4 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -710 0 1 {name=lb4d lab=pb}
C {devices/lab_pin.sym} 180 -740 0 0 {name=lb4g lab=pb}
C {devices/lab_pin.sym} 220 -770 0 1 {name=lb4s lab=vdda}
C {devices/lab_pin.sym} 220 -740 0 1 {name=lb4b lab=vdda}
T {long L: supply rejection of the mirror} 60 -800 0 0 0.2 0.2 {}
T {start-up} 600 -860 0 0 0.3 0.3 {}
T {The core also rests with no current. MS1 holds su high until nb rises,
and MS3 pulls pb down, which turns the PMOS mirror on. Running, MS2 holds
su near vssa. MS3 goes to vssa and not to nb: across pb and nb it can hold
both at one voltage, a second rest state with 85 nA found at ss_cold.} 600 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -740 0 0 {name=MS1 L=20 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -710 0 1 {name=ls1d lab=su}
C {devices/lab_pin.sym} 580 -740 0 0 {name=ls1g lab=vssa}
C {devices/lab_pin.sym} 620 -770 0 1 {name=ls1s lab=vdda}
C {devices/lab_pin.sym} 620 -740 0 1 {name=ls1b lab=vdda}
T {weak pull-up, 0.7 uA; W = 0.6 um because the
0.42 um bin at this length has a negative pclm at ss} 660 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=MS2 L=1 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -630 0 1 {name=ls2d lab=su}
C {devices/lab_pin.sym} 580 -600 0 0 {name=ls2g lab=nb}
C {devices/lab_pin.sym} 620 -570 0 1 {name=ls2s lab=vssa}
C {devices/lab_pin.sym} 620 -600 0 1 {name=ls2b lab=vssa}
T {sinks four times the core current,
ten times MS1 at ss_cold} 540 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -630 0 1 {name=ls3d lab=pb}
C {devices/lab_pin.sym} 780 -600 0 0 {name=ls3g lab=su}
C {devices/lab_pin.sym} 820 -570 0 1 {name=ls3s lab=vssa}
C {devices/lab_pin.sym} 820 -600 0 1 {name=ls3b lab=vssa}
T {kick on pb, off once su falls} 760 -540 0 0 0.2 0.2 {}
T {error amplifier} 0 -400 0 0 0.3 0.3 {}
T {Two stages, so the first stage output sits on the mirror voltage at every code
and the systematic offset stays below 0.1 mV. fb is the inverting input.} 0 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MT L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -110 0 1 {name=lmtd lab=tail}
C {devices/lab_pin.sym} -20 -80 0 0 {name=lmtg lab=nb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=lmts lab=vssa}
C {devices/lab_pin.sym} 20 -80 0 1 {name=lmtb lab=vssa}
T {tail 3.5 uA} -40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MA1 L=10 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -250 0 1 {name=la1d lab=am}
C {devices/lab_pin.sym} -20 -220 0 0 {name=la1g lab=fb}
C {devices/lab_pin.sym} 20 -190 0 1 {name=la1s lab=tail}
C {devices/lab_pin.sym} 20 -220 0 1 {name=la1b lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MA2 L=10 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -250 0 1 {name=la2d lab=o1}
C {devices/lab_pin.sym} 180 -220 0 0 {name=la2g lab=vin}
C {devices/lab_pin.sym} 220 -190 0 1 {name=la2s lab=tail}
C {devices/lab_pin.sym} 220 -220 0 1 {name=la2b lab=vssa}
T {long L: high Vgs, so the pair keeps
its drain headroom at code 63; 50 um2 a side
for 0.5 mV sigma, so Vctrl2 - Vctrl1 stays near 1.4 mV} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=MA3 L=10 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -290 0 1 {name=la3d lab=am}
C {devices/lab_pin.sym} -20 -320 0 0 {name=la3g lab=am}
C {devices/lab_pin.sym} 20 -350 0 1 {name=la3s lab=vdda}
C {devices/lab_pin.sym} 20 -320 0 1 {name=la3b lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -320 0 0 {name=MA4 L=10 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -290 0 1 {name=la4d lab=o1}
C {devices/lab_pin.sym} 180 -320 0 0 {name=la4g lab=am}
C {devices/lab_pin.sym} 220 -350 0 1 {name=la4s lab=vdda}
C {devices/lab_pin.sym} 220 -320 0 1 {name=la4b lab=vdda}
T {lvt load: am near 1.07 V leaves the pair
0.4 V of drain headroom; 100 um2 a side,
because at 16 um2 the load set most of the offset} 260 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -320 0 0 {name=MA5 L=4 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -290 0 1 {name=la5d lab=g1}
C {devices/lab_pin.sym} 480 -320 0 0 {name=la5g lab=o1}
C {devices/lab_pin.sym} 520 -350 0 1 {name=la5s lab=vdda}
C {devices/lab_pin.sym} 520 -320 0 1 {name=la5b lab=vdda}
T {twice the W/L of MA3 at twice its current} 560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MA6 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -110 0 1 {name=la6d lab=g1}
C {devices/lab_pin.sym} 480 -80 0 0 {name=la6g lab=nb}
C {devices/lab_pin.sym} 520 -50 0 1 {name=la6s lab=vssa}
C {devices/lab_pin.sym} 520 -80 0 1 {name=la6b lab=vssa}
T {same as MT} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -250 0 0 {name=RZ W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -280 0 0 {name=lrz1 lab=g1}
C {devices/lab_pin.sym} 700 -220 0 0 {name=lrz2 lab=zm}
C {devices/lab_pin.sym} 680 -250 0 0 {name=lrz3 lab=vssa}
T {29 kOhm, above 1/gm of MA5: the Miller
zero moves into the left half-plane} 740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -120 0 0 {name=CM model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -150 0 0 {name=lcm1 lab=zm}
C {devices/lab_pin.sym} 700 -90 0 0 {name=lcm2 lab=o1}
T {2.5 pF Miller cap, outer loop crossover
1.1 MHz: the larger load mirror puts a pole
near 4 MHz at am} 740 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -250 0 0 {name=RS W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -280 0 0 {name=lrs1 lab=vout}
C {devices/lab_pin.sym} 1000 -220 0 0 {name=lrs2 lab=fb}
C {devices/lab_pin.sym} 980 -250 0 0 {name=lrs3 lab=vssa}
T {2 kOhm sense resistor. It carries no DC current, and the stability
bench breaks the loop across it with a floating AC current source.} 1040 -260 0 0 0.2 0.2 {}
T {flipped voltage follower} 0 100 0 0 0.3 0.3 {}
T {M1 holds its current, so M2 alone answers a load step through node x.
The outer loop moves g1 until vout equals vin, which removes the threshold of M1.} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=0.5 W=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 330 0 1 {name=lm1d lab=x}
C {devices/lab_pin.sym} -20 300 0 0 {name=lm1g lab=g1}
C {devices/lab_pin.sym} 20 270 0 1 {name=lm1s lab=vout}
C {devices/lab_pin.sym} 20 300 0 1 {name=lm1b lab=vout}
T {lvt in its own well: g1 sits only 0.5 V below vout,
inside the second stage range, with no body effect} -60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M2 L=0.35 W=14 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=lm2d lab=vout}
C {devices/lab_pin.sym} 280 200 0 0 {name=lm2g lab=xg}
C {devices/lab_pin.sym} 320 170 0 1 {name=lm2s lab=vdda}
C {devices/lab_pin.sym} 320 200 0 1 {name=lm2b lab=vdda}
T {W/L 40: vdsat near 0.12 V, under the 0.29 V
left at ss_cold code 63; standard Vt keeps x low} 360 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MX L=1 W=40 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=lmxd lab=x}
C {devices/lab_pin.sym} -20 500 0 0 {name=lmxg lab=nb}
C {devices/lab_pin.sym} 20 530 0 1 {name=lmxs lab=vssa}
C {devices/lab_pin.sym} 20 500 0 1 {name=lmxb lab=vssa}
T {M1 current, 18 uA} -40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 470 0 0 {name=RC W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 440 0 0 {name=lrc1 lab=x}
C {devices/lab_pin.sym} 300 500 0 0 {name=lrc2 lab=xc}
C {devices/lab_pin.sym} 280 470 0 0 {name=lrc3 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 580 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 550 0 0 {name=lcx1 lab=xc}
C {devices/lab_pin.sym} 300 610 0 0 {name=lcx2 lab=vssa}
T {Above 15 MHz, RC (43 kOhm) loads x in place of the sink and M1 output
resistance, which holds the local loop crossover near 20 MHz. CX (0.21 pF)
is kept small so the recharge overshoot dies out 50 ns into the 75 ns hold
phase, and vout is flat again before the switch samples it.} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=lcd1 lab=vout}
C {devices/lab_pin.sym} 700 330 0 0 {name=lcd2 lab=vssa}
T {11 pF decoupling: the dominant pole of the local loop, and the
reservoir for the boost-capacitor recharge (12 mV dip at code 63)} 740 290 0 0 0.2 0.2 {}
T {wire loads, estimated until drawn} 1200 100 0 0 0.3 0.3 {}
T {vout strap to the sampler, about 150 um} 1200 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 220 0 0 {name=Cwire_vout value=20f m=1}
C {devices/lab_pin.sym} 1200 190 0 0 {name=lwv1 lab=vout}
C {devices/lab_pin.sym} 1200 250 0 0 {name=lwv2 lab=vssa}
T {x and g1, local} 1400 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 220 0 0 {name=Cwire_x value=3f m=1}
C {devices/lab_pin.sym} 1400 190 0 0 {name=lwx1 lab=x}
C {devices/lab_pin.sym} 1400 250 0 0 {name=lwx2 lab=vssa}
C {devices/capa.sym} 1550 220 0 0 {name=Cwire_g1 value=3f m=1}
C {devices/lab_pin.sym} 1550 190 0 0 {name=lwg1 lab=g1}
C {devices/lab_pin.sym} 1550 250 0 0 {name=lwg2 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RG W=0.35 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=lrg1 lab=x}
C {devices/lab_pin.sym} 1000 130 0 0 {name=lrg2 lab=xg}
C {devices/lab_pin.sym} 980 100 0 0 {name=lrg3 lab=vssa}
T {2 kOhm in the follower loop, for the same floating-source
break as RS. With the 40 fF gate of M2 its pole is near 2 GHz.} 1040 90 0 0 0.2 0.2 {}
