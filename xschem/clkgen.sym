v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -140 60 140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=clk1 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk2 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=clk_en dir=in}
B 5 77.5 -122.5 82.5 -117.5 {name=p1 dir=out}
B 5 77.5 -92.5 82.5 -87.5 {name=p1b dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=p1e dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=p1eb dir=out}
B 5 77.5 27.5 82.5 32.5 {name=p2 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=p2b dir=out}
B 5 77.5 87.5 82.5 92.5 {name=p2e dir=out}
B 5 77.5 117.5 82.5 122.5 {name=p2eb dir=out}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 -80 60 -60 60 {}
L 4 60 -120 80 -120 {}
L 4 60 -90 80 -90 {}
L 4 60 -60 80 -60 {}
L 4 60 -30 80 -30 {}
L 4 60 30 80 30 {}
L 4 60 60 80 60 {}
L 4 60 90 80 90 {}
L 4 60 120 80 120 {}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 145 0 0 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.15 0.15 {}
T {vss} 5 125 0 0 0.15 0.15 {}
T {clk1} -55 -67 0 0 0.15 0.15 {}
T {clk2} -55 -7 0 0 0.15 0.15 {}
T {clk_en} -55 53 0 0 0.15 0.15 {}
T {p1} 55 -127 0 1 0.15 0.15 {}
T {p1b} 55 -97 0 1 0.15 0.15 {}
T {p1e} 55 -67 0 1 0.15 0.15 {}
T {p1eb} 55 -37 0 1 0.15 0.15 {}
T {p2} 55 23 0 1 0.15 0.15 {}
T {p2b} 55 53 0 1 0.15 0.15 {}
T {p2e} 55 83 0 1 0.15 0.15 {}
T {p2eb} 55 113 0 1 0.15 0.15 {}
