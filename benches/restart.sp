restart: en high, the cell settled, the clocks stopped for 20 us and restarted; ib1 into the ota's ib diode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.param vdd=1.8
.param tclk={1/600k} tedge=5n tgap=20n
* the stop: 12 periods (20 us); a study may set a longer one
.param nstop=12
.csparam tend={(30+nstop+21)*tclk}

* clocks as the filter's bench: 600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source
vdd vdd 0 {vdd}
vck1 ck1p 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2p 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})

* clock gate: high until 18 periods (30 us), low for nstop periods, high again after them; its
* edges lie at period boundaries, where both clocks are low, so no phase is cut short
vrun run 0 pwl(0 {vdd} {18*tclk-5n} {vdd} {18*tclk-4n} 0 {(18+nstop)*tclk-5n} 0 {(18+nstop)*tclk-4n} {vdd})
bck1 ck1s 0 v=v(ck1p)*v(run)/{vdd}
bck2 ck2s 0 v=v(ck2p)*v(run)/{vdd}
rck1 ck1s ck1 100
rck2 ck2s ck2 100

* en low for three periods, then high for the rest of the run
ven ens 0 pwl(0 0 5u 0 5.005u {vdd})
ren ens en 100

xdut vdd 0 en ck1 ck2 ib1 ib2 ib3 ib4 ib5 bias

* each output into the ota's own ib diode
.subckt otadiode ib vss
vsense ib d 0
xm d d vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xl1 ib1 0 otadiode
xl2 ib2 0 otadiode
xl3 ib3 0 otadiode
xl4 ib4 0 otadiode
xl5 ib5 0 otadiode

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save i(v.xl1.vsense) v(run)

* uic: every node starts at zero; 21 periods after the restart (85 us in all)
tran 10n $&tend uic

* figures by benches/restart.py from the gate and ib1
wrdata out.txt v(run) i(v.xl1.vsense)
.endc
.end
