v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3 / 0.35: 2.6 k at 0.9 V and ss_cold, so two in series with 5.1 pF settle in 26 ns; injection grows with W, so no wider} 460 -210 0 0 0.2 0.2 {}
T {6 / 0.35: pfet twice nfet for flat ron} 460 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 120 -360 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 120 -330 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 120 -280 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} 120 -250 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} 120 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 120 -170 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
L=0.35
W=3
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -320 0 0 {name=M2
L=0.35
W=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l8 lab=vdd}
