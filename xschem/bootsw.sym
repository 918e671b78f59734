v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bootsw.sym   Vctrl-precharged bootstrapped sampling switch} -120 -180 0 0 0.2 0.2 {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 60 100 60 {}
L 4 -100 60 -80 60 {}
L 4 -100 20 -80 20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -80 50 -70 60 {}
L 4 -70 60 -80 70 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vout dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=ck dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vctrl dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vinx dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vb dir=in}
T {vin} -75 -68 0 0 0.2 0.2 {}
T {vout} 75 -68 0 1 0.2 0.2 {}
T {ck} -65 52 0 0 0.2 0.2 {}
T {vctrl} -75 12 0 0 0.2 0.2 {}
T {vdda} 5 -95 0 0 0.2 0.2 {}
T {vssa} 5 80 0 0 0.2 0.2 {}
T {vinx} 75 -28 0 1 0.2 0.2 {}
T {vb} 75 52 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
