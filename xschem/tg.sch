v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wn / 0.35, default 2 (narrow minimum): ron < 4.5 k at ss_cold; each branch sets wn for its capacitor} 460 -210 0 0 0.2 0.2 {}
T {wp / 0.35, default 4; branches take wp = 3 wn, the flattest ron over 0.65 to 1.15 V} 460 -330 0 0 0.2 0.2 {}
C {devices/iopin.sym} 120 -360 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 120 -330 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 120 -280 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} 120 -250 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} 120 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 120 -170 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M1
L=0.35
W=wn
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
W=wp
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l8 lab=vdd}
