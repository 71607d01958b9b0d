v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=2 wp=4"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
L 4 -20 -10 -20 10 {}
L 4 20 -10 20 10 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
L 4 -20 -40 -20 -20 {}
L 4 20 -40 20 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=ck dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=ckb dir=in}
B 5 -22.5 -42.5 -17.5 -37.5 {name=vdd dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=vss dir=inout}
T {@symname} 0 -25 0 0 0.2 0.2 {hcenter=true}
T {@name} 25 15 0 0 0.2 0.2 {}
T {a} -35 -15 0 0 0.15 0.15 {}
T {b} 30 -15 0 0 0.15 0.15 {}
T {ck} 5 -35 0 0 0.15 0.15 {}
T {ckb} 5 25 0 0 0.15 0.15 {}
T {vdd} -30 -50 0 0 0.15 0.15 {}
T {vss} 15 -50 0 0 0.15 0.15 {}
