** netlist of a two-device leaf, written for the skew32 group tests
**.subckt bootsw vin vout ck vdda vssa
XMI1P ckb ck vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1
+ mult=1 m=1
XMS vout ckb vin vssa sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1
XCB ckb vssa sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
**.ends
.end
