* extraction-like cells netlist, written for the skew32 group tests
.subckt sampler vinp top1 top2 ck1 ck2 vdda vssa
X0 vdda ck1 xs1p_ckb vdda sky130_fd_pr__pfet_01v8 ad=1 w=2 l=0.15
X1 top1 xs1p_ckb vinp vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 vinp xs1p_ckb top1 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 xs2p_ckb ck2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
X4 top2 xs2p_ckb vinp vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15
X5 xs1p_ckb vssa sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 vssa xs2p_ckb sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 top1 vssa 1f
.ends sampler
.subckt fvf vin vout vdda vssa
XM1 vout vin vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 mult=1 m=1
.ends fvf
