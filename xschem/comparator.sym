v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {comparator.sym   StrongARM comparator with SR latch} -120 -180 0 0 0.2 0.2 {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -80 50 -70 60 {}
L 4 -70 60 -80 70 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=clk dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=outp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=decpb dir=out}
B 5 97.5 57.5 102.5 62.5 {name=decnb dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdda dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vssa dir=inout}
T {inp} -75 -68 0 0 0.2 0.2 {}
T {inn} -75 -28 0 0 0.2 0.2 {}
T {clk} -65 52 0 0 0.2 0.2 {}
T {outp} 75 -68 0 1 0.2 0.2 {}
T {outn} 75 -28 0 1 0.2 0.2 {}
T {decpb} 75 12 0 1 0.2 0.2 {}
T {decnb} 75 52 0 1 0.2 0.2 {}
T {vdda} 5 -95 0 0 0.2 0.2 {}
T {vssa} 5 80 0 0 0.2 0.2 {}
T {@symname} -40 10 0 0 0.25 0.25 {}
T {@name} 85 -115 0 0 0.2 0.2 {}
