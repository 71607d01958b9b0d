v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 120 0 100 {}
T {vss} 5 80 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en} -75 -47 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ck1 dir=in}
L 4 -100 0 -80 0 {}
T {ck1} -75 -7 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck2 dir=in}
L 4 -100 40 -80 40 {}
T {ck2} -75 33 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ib1 dir=out}
L 4 80 -80 100 -80 {}
T {ib1} 75 -87 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ib2 dir=out}
L 4 80 -40 100 -40 {}
T {ib2} 75 -47 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib3 dir=out}
L 4 80 0 100 0 {}
T {ib3} 75 -7 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ib4 dir=out}
L 4 80 40 100 40 {}
T {ib4} 75 33 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=ib5 dir=out}
L 4 80 80 100 80 {}
T {ib5} 75 73 0 1 0.15 0.15 {}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 100 0 0 0.2 0.2 {}
