bias: output currents, own current, power-down leakage
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.param vdd=1.8

* clocks: 600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source
vdd vdd 0 {vdd}
vck1 ck1s 0 pulse(0 {vdd} 10n 5n 5n 803.33n 1666.67n)
vck2 ck2s 0 pulse(0 {vdd} 843.33n 5n 5n 803.33n 1666.67n)
rck1 ck1s ck1 100
rck2 ck2s ck2 100

* en low for six periods, then high
ven ens 0 pwl(0 0 10u 0 10.005u {vdd})
ren ens en 100

xdut vdd 0 en ck1 ck2 ib1 ib2 ib3 ib4 ib5 bias

* each output into the ota's own ib diode
.subckt otaload ib vss
vsense ib d 0
xm d d vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xl1 ib1 0 otaload
xl2 ib2 0 otaload
xl3 ib3 0 otaload
xl4 ib4 0 otaload
xl5 ib5 0 otaload

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save i(vdd) i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) i(v.xl5.vsense) v(ib1)
tran 10n 45u

* power-down: three whole periods before en rises
meas tran ioff avg i(vdd) from=5u to=10u

* running: three whole periods from 40 us
meas tran i1 avg i(v.xl1.vsense) from=40u to=45u
meas tran i2 avg i(v.xl2.vsense) from=40u to=45u
meas tran i3 avg i(v.xl3.vsense) from=40u to=45u
meas tran i4 avg i(v.xl4.vsense) from=40u to=45u
meas tran i5 avg i(v.xl5.vsense) from=40u to=45u
meas tran idd avg i(vdd) from=40u to=45u
meas tran i1max max i(v.xl1.vsense) from=40u to=45u
meas tran i1min min i(v.xl1.vsense) from=40u to=45u
meas tran vib1 avg v(ib1) from=40u to=45u

let ib1_ua = i1*1e6
let ib2_ua = i2*1e6
let ib3_ua = i3*1e6
let ib4_ua = i4*1e6
let ib5_ua = i5*1e6
let idd_bias_ua = (-idd - i1 - i2 - i3 - i4 - i5)*1e6
let ioff_na = -ioff*1e9
let ripple_pct = (i1max - i1min)/i1*100
let vib1_v = vib1
print ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua idd_bias_ua ioff_na ripple_pct vib1_v
.endc
.end
