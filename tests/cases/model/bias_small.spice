* a bias cell cut down to its mirror: reference of two units on pg, outputs of 3, 3, 2, 3 and
* 6 units (ib5 as three devices twice as wide), typed by hand for the tests
.subckt bias vdd vss en ck1 ck2 ib1 ib2 ib3 ib4 ib5
XMR_0 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMR_1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMN ng ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XC0 s vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XO1_0 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO1_1 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO1_2 ib1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO2_0 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO2_1 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO2_2 ib2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO3_0 ib3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO3_1 ib3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO4_0 ib4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO4_1 ib4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO4_2 ib4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XO5_0 ib5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XO5_1 ib5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XO5_2 ib5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=2
+ nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
.ends
