v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch   PMOS-input StrongARM comparator with SR latch} -760 -600 0 0 0.5 0.5 {}
T {ports} -760 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -720 -460 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -720 -430 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -720 -400 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -720 -370 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -720 -340 0 0 {name=p5 lab=outn}
C {devices/opin.sym} -720 -250 0 0 {name=p8 lab=decpb}
C {devices/opin.sym} -720 -220 0 0 {name=p9 lab=decnb}
C {devices/iopin.sym} -720 -310 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -720 -280 0 0 {name=p7 lab=vssa}
T {local clock buffer} -480 -400 0 0 0.3 0.3 {}
T {clkb low evaluates, high resets} -480 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MCP L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {drives tail and four resets, about 15 fF} -560 -250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -330 0 1 {name=lcps lab=vdda}
C {devices/lab_pin.sym} -420 -300 0 0 {name=lcpg lab=clk}
C {devices/lab_pin.sym} -380 -270 0 1 {name=lcpd lab=clkb}
C {devices/lab_pin.sym} -380 -300 0 1 {name=lcpb lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MCN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {half the PMOS: equal edges} -560 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -380 -180 0 1 {name=lcnd lab=clkb}
C {devices/lab_pin.sym} -420 -150 0 0 {name=lcng lab=clk}
C {devices/lab_pin.sym} -380 -120 0 1 {name=lcns lab=vssa}
C {devices/lab_pin.sym} -380 -150 0 1 {name=lcnb lab=vssa}
T {StrongARM, flipped for a low input common mode} -40 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT L=0.15 W=4.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {narrow tail for high gm/Id in the pair, still 2.2 ns at ss and -40 C} 280 -340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -330 0 1 {name=ltss lab=vdda}
C {devices/lab_pin.sym} 180 -300 0 0 {name=ltsg lab=clkb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=ltsd lab=tail}
C {devices/lab_pin.sym} 220 -300 0 1 {name=ltsb lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=60.0 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {L 0.15 keeps |Vt| near 0.6 V for 0.65 V in, 9 um2 for 2.8 mV sigma} -160 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1s lab=tail}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1g lab=inp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1d lab=xa}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l1b lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M2 L=0.15 W=60.0 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {own instance: own mismatch draw} 480 -220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l2s lab=tail}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l2g lab=inn}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l2d lab=xb}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l2b lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=0.35 W=24.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {low Vt turns on before the pair leaves saturation at 0.03 V in} -160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3s lab=xa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3g lab=ob}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3d lab=oa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3b lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=0.35 W=24.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l4s lab=xb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l4g lab=oa}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4d lab=ob}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M5 L=0.3 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {latch NMOS, L 0.3 for matching} -160 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5d lab=oa}
C {devices/lab_pin.sym} -20 150 0 0 {name=l5g lab=ob}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5s lab=vssa}
C {devices/lab_pin.sym} 20 150 0 1 {name=l5b lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M6 L=0.3 W=2.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 120 0 1 {name=l6d lab=ob}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6g lab=oa}
C {devices/lab_pin.sym} 420 180 0 1 {name=l6s lab=vssa}
C {devices/lab_pin.sym} 420 150 0 1 {name=l6b lab=vssa}
T {reset to vssa while clk is low} -40 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MRA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {small: clears 50 fF well inside the low phase} -160 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 320 0 1 {name=lrad lab=oa}
C {devices/lab_pin.sym} -20 350 0 0 {name=lrag lab=clkb}
C {devices/lab_pin.sym} 20 380 0 1 {name=lras lab=vssa}
C {devices/lab_pin.sym} 20 350 0 1 {name=lrab lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=MRB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 320 0 1 {name=lrbd lab=ob}
C {devices/lab_pin.sym} 180 350 0 0 {name=lrbg lab=clkb}
C {devices/lab_pin.sym} 220 380 0 1 {name=lrbs lab=vssa}
C {devices/lab_pin.sym} 220 350 0 1 {name=lrbb lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MRXA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {internal nodes too, so no memory of the last decision} 360 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 320 0 1 {name=lrxad lab=xa}
C {devices/lab_pin.sym} 380 350 0 0 {name=lrxag lab=clkb}
C {devices/lab_pin.sym} 420 380 0 1 {name=lrxas lab=vssa}
C {devices/lab_pin.sym} 420 350 0 1 {name=lrxab lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=MRXB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 320 0 1 {name=lrxbd lab=xb}
C {devices/lab_pin.sym} 580 350 0 0 {name=lrxbg lab=clkb}
C {devices/lab_pin.sym} 620 380 0 1 {name=lrxbs lab=vssa}
C {devices/lab_pin.sym} 620 350 0 1 {name=lrxbb lab=vssa}
T {buffers give oa and ob the same load in either latch state; decpb and decnb, high in reset, go to the bit latches} 860 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=MIPA L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {strong PMOS trips above the losing side's bump} 1000 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -480 0 1 {name=lipas lab=vdda}
C {devices/lab_pin.sym} 880 -450 0 0 {name=lipag lab=oa}
C {devices/lab_pin.sym} 920 -420 0 1 {name=lipad lab=decnb}
C {devices/lab_pin.sym} 920 -450 0 1 {name=lipab lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 -330 0 0 {name=MINA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -360 0 1 {name=linad lab=decnb}
C {devices/lab_pin.sym} 880 -330 0 0 {name=linag lab=oa}
C {devices/lab_pin.sym} 920 -300 0 1 {name=linas lab=vssa}
C {devices/lab_pin.sym} 920 -330 0 1 {name=linab lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -450 0 0 {name=MIPB L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=lipbs lab=vdda}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=lipbg lab=ob}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=lipbd lab=decpb}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=lipbb lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -330 0 0 {name=MINB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -360 0 1 {name=linbd lab=decpb}
C {devices/lab_pin.sym} 1380 -330 0 0 {name=linbg lab=ob}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=linbs lab=vssa}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=linbb lab=vssa}
T {NAND SR latch, holds through reset} 860 -240 0 0 0.3 0.3 {}
T {decnb and decpb both high hold, decpb low sets outp} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -130 0 0 {name=MPA1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 fF of logic in about 0.1 ns} 1000 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -160 0 1 {name=lpa1s lab=vdda}
C {devices/lab_pin.sym} 880 -130 0 0 {name=lpa1g lab=decpb}
C {devices/lab_pin.sym} 920 -100 0 1 {name=lpa1d lab=outp}
C {devices/lab_pin.sym} 920 -130 0 1 {name=lpa1b lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -130 0 0 {name=MPA2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=lpa2s lab=vdda}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=lpa2g lab=outn}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=lpa2d lab=outp}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=lpa2b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {series pair, twice the width} 760 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lna1d lab=outp}
C {devices/lab_pin.sym} 880 0 0 0 {name=lna1g lab=decpb}
C {devices/lab_pin.sym} 920 30 0 1 {name=lna1s lab=na}
C {devices/lab_pin.sym} 920 0 0 1 {name=lna1b lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNA2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 120 0 1 {name=lna2d lab=na}
C {devices/lab_pin.sym} 880 150 0 0 {name=lna2g lab=outn}
C {devices/lab_pin.sym} 920 180 0 1 {name=lna2s lab=vssa}
C {devices/lab_pin.sym} 920 150 0 1 {name=lna2b lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -130 0 0 {name=MPB1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {mirror of the outp gate} 1500 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=lpb1s lab=vdda}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=lpb1g lab=decnb}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=lpb1d lab=outn}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=lpb1b lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -130 0 0 {name=MPB2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=lpb2s lab=vdda}
C {devices/lab_pin.sym} 1580 -130 0 0 {name=lpb2g lab=outp}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=lpb2d lab=outn}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=lpb2b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB1 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=lnb1d lab=outn}
C {devices/lab_pin.sym} 1380 0 0 0 {name=lnb1g lab=decnb}
C {devices/lab_pin.sym} 1420 30 0 1 {name=lnb1s lab=nb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=lnb1b lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNB2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 120 0 1 {name=lnb2d lab=nb}
C {devices/lab_pin.sym} 1380 150 0 0 {name=lnb2g lab=outp}
C {devices/lab_pin.sym} 1420 180 0 1 {name=lnb2s lab=vssa}
C {devices/lab_pin.sym} 1420 150 0 1 {name=lnb2b lab=vssa}
T {wire loads, estimated until drawn} 1900 -400 0 0 0.3 0.3 {}
T {input routes from the DAC} 1900 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -300 0 0 {name=Cwire_inp value=3f m=1}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=lwip lab=inp}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=lwip2 lab=vssa}
C {devices/capa.sym} 2000 -300 0 0 {name=Cwire_inn value=3f m=1}
C {devices/lab_pin.sym} 2000 -330 0 0 {name=lwin lab=inn}
C {devices/lab_pin.sym} 2000 -270 0 0 {name=lwin2 lab=vssa}
T {latch nodes} 1900 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 -150 0 0 {name=Cwire_oa value=1f m=1}
C {devices/lab_pin.sym} 1900 -180 0 0 {name=lwoa lab=oa}
C {devices/lab_pin.sym} 1900 -120 0 0 {name=lwoa2 lab=vssa}
C {devices/capa.sym} 2000 -150 0 0 {name=Cwire_ob value=1f m=1}
C {devices/lab_pin.sym} 2000 -180 0 0 {name=lwob lab=ob}
C {devices/lab_pin.sym} 2000 -120 0 0 {name=lwob2 lab=vssa}
C {devices/capa.sym} 2100 -150 0 0 {name=Cwire_xa value=0.5f m=1}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=lwxa lab=xa}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=lwxa2 lab=vssa}
C {devices/capa.sym} 2200 -150 0 0 {name=Cwire_xb value=0.5f m=1}
C {devices/lab_pin.sym} 2200 -180 0 0 {name=lwxb lab=xb}
C {devices/lab_pin.sym} 2200 -120 0 0 {name=lwxb2 lab=vssa}
C {devices/capa.sym} 2300 -150 0 0 {name=Cwire_tail value=1f m=1}
C {devices/lab_pin.sym} 2300 -180 0 0 {name=lwtl lab=tail}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=lwtl2 lab=vssa}
T {clock and outputs} 1900 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 0 0 0 {name=Cwire_clkb value=2f m=1}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=lwck lab=clkb}
C {devices/lab_pin.sym} 1900 30 0 0 {name=lwck2 lab=vssa}
C {devices/capa.sym} 2000 0 0 0 {name=Cwire_outp value=2f m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lwop lab=outp}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lwop2 lab=vssa}
C {devices/capa.sym} 2100 0 0 0 {name=Cwire_outn value=2f m=1}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=lwon lab=outn}
C {devices/lab_pin.sym} 2100 30 0 0 {name=lwon2 lab=vssa}
T {route to the logic and its decision gate} 1900 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 120 0 0 {name=Cwire_decpb value=5f m=1}
C {devices/lab_pin.sym} 1900 90 0 0 {name=lwdp lab=decpb}
C {devices/lab_pin.sym} 1900 150 0 0 {name=lwdp2 lab=vssa}
C {devices/capa.sym} 2000 120 0 0 {name=Cwire_decnb value=5f m=1}
C {devices/lab_pin.sym} 2000 90 0 0 {name=lwdn lab=decnb}
C {devices/lab_pin.sym} 2000 150 0 0 {name=lwdn2 lab=vssa}
