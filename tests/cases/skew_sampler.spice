* sampler of two leaves, written for the skew32 group tests
.subckt sampler vinp top1 top2 ck1 ck2 vdda vssa
xs1p vinp top1 ck1 vdda vssa bootsw
xs2p vinp top2 ck2 vdda vssa bootsw
.ends sampler
