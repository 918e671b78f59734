v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================} -460 -640 0 0 0.3 0.3 {}
T {dref.sch   Shared discharge reference of the sampler} -460 -610 0 0 0.5 0.5 {}
T {============================================================================} -460 -560 0 0 0.3 0.3 {}
T {ports} -460 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -420 -460 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -420 -430 0 0 {name=p2 lab=vssa}
C {devices/opin.sym} -420 -400 0 0 {name=p3 lab=vb}
T {reference current} -20 -440 0 0 0.3 0.3 {}
T {One reference for all four switches, so its own error moves both
channels alike and only each switch's MCS is left to mismatch.} -20 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 0 {name=RREF W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -280 0 0 {name=lrp lab=vdda}
C {devices/lab_pin.sym} 0 -220 0 0 {name=lrm lab=vb}
C {devices/lab_pin.sym} -20 -250 0 0 {name=lrb lab=vssa}
T {about 10.5 kOhm: sets the discharge current, and with
it the largest step (at ss_cold, 85 C, under 3.6 ps) and
the span at ff_hot, -40 C (over 50 ps plus 3 sigma)} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -250 0 0 {name=MREF L=1 W=11 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 -280 0 1 {name=lmd lab=vb}
C {devices/lab_pin.sym} 220 -250 0 0 {name=lmg lab=vb}
C {devices/lab_pin.sym} 260 -220 0 1 {name=lms lab=vssa}
C {devices/lab_pin.sym} 260 -250 0 1 {name=lmb lab=vssa}
T {two units of 5.5 x 1 um, the finger of each MCS;
gm near 0.5 mS settles a discharge kick in 50 ns} 200 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -250 0 0 {name=CREF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=lca lab=vb}
C {devices/lab_pin.sym} 480 -220 0 0 {name=lcb lab=vssa}
T {line decoupling at the reference} 500 -290 0 0 0.2 0.2 {}
