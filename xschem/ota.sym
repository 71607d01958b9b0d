v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vcm dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ib dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=p1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=p1b dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=p2b dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=rst dir=in}
L 4 0 -180 0 -160 {}
T {vdd} 5 -155 0 0 0.15 0.15 {}
L 4 0 180 0 160 {}
T {vss} 5 140 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
T {inp} -75 -127 0 0 0.15 0.15 {}
L 4 -100 -90 -80 -90 {}
T {inn} -75 -97 0 0 0.15 0.15 {}
L 4 80 -20 100 -20 {}
T {outp} 75 -27 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
T {outn} 75 13 0 1 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
T {vcm} -75 -67 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {ib} -75 -37 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
T {p1} -75 -7 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {p1b} -75 23 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
T {p2} -75 53 0 0 0.15 0.15 {}
L 4 -100 90 -80 90 {}
T {p2b} -75 83 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
T {rst} -75 113 0 0 0.15 0.15 {}
T {@symname} 0 -60 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -175 0 0 0.2 0.2 {}
