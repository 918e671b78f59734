v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================} -460 -640 0 0 0.3 0.3 {}
T {bootsw.sch   Vctrl-precharged bootstrapped sampling switch} -460 -610 0 0 0.5 0.5 {}
T {============================================================================} -460 -560 0 0 0.3 0.3 {}
T {ports} -460 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -460 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -420 -430 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -420 -400 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -420 -370 0 0 {name=p4 lab=vctrl}
C {devices/iopin.sym} -420 -340 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -420 -310 0 0 {name=p6 lab=vssa}
C {devices/iopin.sym} -420 -280 0 0 {name=p7 lab=vinx}
C {devices/ipin.sym} -420 -220 0 0 {name=p8 lab=vb}
T {local clock buffer} -20 -440 0 0 0.3 0.3 {}
T {ck high tracks; ckb2 enables the gate discharge three stages
after MGU lifts gp on ck itself} -20 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MI1P L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1s lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1g lab=ck}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1d lab=ckb1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MI1N L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2d lab=ckb1}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2g lab=ck}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2s lab=vssa}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l2b lab=vssa}
T {twice the first release: clock chain mismatch
was the second share of the channel skew} -40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=MI2P L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -330 0 1 {name=l3s lab=vdda}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l3g lab=ckb1}
C {devices/lab_pin.sym} 260 -270 0 1 {name=l3d lab=ckd}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l3b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 240 -150 0 0 {name=MI2N L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -180 0 1 {name=l4d lab=ckd}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l4g lab=ckb1}
C {devices/lab_pin.sym} 260 -120 0 1 {name=l4s lab=vssa}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l4b lab=vssa}
T {MI2N carries the hold edge; MI2P only the track
start, kept weak so ckb2 does not overshoot vdda} 200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MI3P L=0.15 W=8.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l5s lab=vdda}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l5g lab=ckd}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l5d lab=ckb2}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l5b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 480 -150 0 0 {name=MI3N L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l6d lab=ckb2}
C {devices/lab_pin.sym} 460 -150 0 0 {name=l6g lab=ckd}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l6s lab=vssa}
C {devices/lab_pin.sym} 500 -150 0 1 {name=l6b lab=vssa}
T {fast rise into MSW} 440 -90 0 0 0.2 0.2 {}
T {precharge release delay} 700 -440 0 0 0.3 0.3 {}
T {MBOT and MPRE2 wait until the switch is open} 700 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MZP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l7s lab=vdda}
C {devices/lab_pin.sym} 700 -300 0 0 {name=l7g lab=ckd}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l7d lab=zr}
C {devices/lab_pin.sym} 740 -300 0 1 {name=l7b lab=vdda}
T {short L: a long gate here kicked zb to 2.2 V} 760 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -150 0 0 {name=MZN L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 -180 0 1 {name=l8d lab=zb}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l8g lab=x1}
C {devices/lab_pin.sym} 740 -120 0 1 {name=l8s lab=vssa}
C {devices/lab_pin.sym} 740 -150 0 1 {name=l8b lab=vssa}
T {held on by x1: MBOT lets cb go only once
g is up at track start, and grounds it only
once g is down in hold} 680 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -220 0 0 {name=CZ model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l9a lab=zb}
C {devices/lab_pin.sym} 900 -190 0 0 {name=l9b lab=vssa}
T {10 fF: a later MBOT left ct high while g
fell, and MPRE's gate-drain near 2.16 V} 920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -300 0 0 {name=MZBP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l10s lab=vdda}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=l10g lab=zb}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l10d lab=zbb}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l10b lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -150 0 0 {name=MZBN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -180 0 1 {name=l11d lab=zbb}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l11g lab=zb}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l11s lab=vssa}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l11b lab=vssa}
T {minimum size, drives MPRE2 only} 1040 -90 0 0 0.2 0.2 {}
T {boost capacitor and Vctrl precharge} -20 120 0 0 0.3 0.3 {}
T {hold: ct to vctrl, cb to vssa; track: cb to vin, ct to g} -20 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=CB model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 220 0 0 {name=l12a lab=ct}
C {devices/lab_pin.sym} 0 280 0 0 {name=l12b lab=cb}
T {1.85 pF: k = Cb/(Cb + Cpar) near 0.94} -60 300 0 0 0.2 0.2 {}
T {met3 plate on cb, which vin drives} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 250 0 0 {name=MPRE L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 220 0 1 {name=l13s lab=ct}
C {devices/lab_pin.sym} 220 250 0 0 {name=l13g lab=g}
C {devices/lab_pin.sym} 260 280 0 1 {name=l13d lab=mid}
C {devices/lab_pin.sym} 260 250 0 1 {name=l13b lab=ct}
T {off while g is boosted} 200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 250 0 0 {name=MPRE2 L=0.15 W=4.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 220 0 1 {name=l14s lab=mid}
C {devices/lab_pin.sym} 460 250 0 0 {name=l14g lab=zbb}
C {devices/lab_pin.sym} 500 280 0 1 {name=l14d lab=vctrl}
C {devices/lab_pin.sym} 500 250 0 1 {name=l14b lab=ct}
T {recharge tau near 5 ns in a 75 ns hold} 440 310 0 0 0.2 0.2 {}
T {opens after cb is low, so vctrl only sources} 440 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 250 0 0 {name=MBOT L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 220 0 1 {name=l15d lab=cb}
C {devices/lab_pin.sym} 700 250 0 0 {name=l15g lab=zb}
C {devices/lab_pin.sym} 740 280 0 1 {name=l15s lab=vssa}
C {devices/lab_pin.sym} 740 250 0 1 {name=l15b lab=vssa}
T {cb to vssa in hold; holds cb at 0 V while
ct charges g at track start} 680 310 0 0 0.2 0.2 {}
T {bootstrap loop and sampling switch} -20 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MIN L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 520 0 1 {name=l16d lab=vin}
C {devices/lab_pin.sym} -20 550 0 0 {name=l16g lab=g}
C {devices/lab_pin.sym} 20 580 0 1 {name=l16s lab=cb}
C {devices/lab_pin.sym} 20 550 0 1 {name=l16b lab=vssa}
T {carries cb with vin through track} -40 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 550 0 0 {name=MTOP L=0.15 W=8.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 520 0 1 {name=l17s lab=ct}
C {devices/lab_pin.sym} 220 550 0 0 {name=l17g lab=gp}
C {devices/lab_pin.sym} 260 580 0 1 {name=l17d lab=g}
C {devices/lab_pin.sym} 260 550 0 1 {name=l17b lab=ct}
T {lifts g within 0.5 ns at track start} 200 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 550 0 0 {name=MGU L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 520 0 1 {name=l18s lab=vdda}
C {devices/lab_pin.sym} 460 550 0 0 {name=l18g lab=ck}
C {devices/lab_pin.sym} 500 580 0 1 {name=l18d lab=gp}
C {devices/lab_pin.sym} 500 550 0 1 {name=l18b lab=vdda}
T {on ck: gp reaches vdda before the
discharge starts, so the instant does
not race MTOP} 440 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 550 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 740 520 0 1 {name=l19d lab=gp}
C {devices/lab_pin.sym} 700 550 0 0 {name=l19g lab=ck}
C {devices/lab_pin.sym} 740 580 0 1 {name=l19s lab=cb}
C {devices/lab_pin.sym} 740 550 0 1 {name=l19b lab=vssa}
T {gp follows cb; L = 0.5 turns MTOP on
slowly, so cb does not dip below vssa} 680 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 550 0 0 {name=MS L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l20d lab=vout}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l20g lab=g}
C {devices/lab_pin.sym} 1100 580 0 1 {name=l20s lab=vin}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l20b lab=vssa}
T {W = 60 um: Ron near 30 Ohm at mid-code} 1040 610 0 0 0.2 0.2 {}
T {gate discharge, current limited} -20 720 0 0 0.3 0.3 {}
T {about 70 uA into the gate node sets the turn-off ramp} -20 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=MCAS L=0.15 W=8.0 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 820 0 1 {name=l21d lab=g}
C {devices/lab_pin.sym} -20 850 0 0 {name=l21g lab=vdda}
C {devices/lab_pin.sym} 20 880 0 1 {name=l21s lab=x1}
C {devices/lab_pin.sym} 20 850 0 1 {name=l21b lab=vssa}
T {keeps MSW below vdda while g is boosted;
scaled with MI3} -40 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 850 0 0 {name=MSW L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 820 0 1 {name=l22d lab=x1}
C {devices/lab_pin.sym} 220 850 0 0 {name=l22g lab=ckb2}
C {devices/lab_pin.sym} 260 880 0 1 {name=l22s lab=x2}
C {devices/lab_pin.sym} 260 850 0 1 {name=l22b lab=vssa}
T {enable, low drop} 200 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 850 0 0 {name=MCS L=1 W=22 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 820 0 1 {name=l23d lab=x2}
C {devices/lab_pin.sym} 460 850 0 0 {name=l23g lab=vb}
C {devices/lab_pin.sym} 500 880 0 1 {name=l23s lab=vssa}
C {devices/lab_pin.sym} 500 850 0 1 {name=l23b lab=vssa}
T {four units of the shared reference in dref,
so only this mirror is the switch's own} 440 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 800 0 0 {name=RZ W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l25p lab=zr}
C {devices/lab_pin.sym} 900 830 0 0 {name=l25m lab=zb}
C {devices/lab_pin.sym} 880 800 0 0 {name=l25b lab=vssa}
T {9 kOhm zb pull-up: with CZ, MBOT comes
on about 0.3 ns after x1 lets zb go} 920 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 850 0 0 {name=CVB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l26a lab=vb}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l26b lab=vssa}
T {decouples the shared vb line at each switch} 1100 810 0 0 0.2 0.2 {}
T {hold feedthrough compensation} 1300 420 0 0 0.3 0.3 {}
T {MS couples vin to vout by about 15 fF in hold, 1.1% of the top plate,
while the input moves through the conversion. MD, a copy of MS held off,
couples the other input by as much, so the sum is common mode.} 1300 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 600 0 0 {name=MD L=0.15 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 570 0 1 {name=lmdd lab=vout}
C {devices/lab_pin.sym} 1360 600 0 0 {name=lmdg lab=vssa}
C {devices/lab_pin.sym} 1400 630 0 1 {name=lmds lab=vinx}
C {devices/lab_pin.sym} 1400 600 0 1 {name=lmdb lab=vssa}
