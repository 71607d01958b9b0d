bias: start-up from the zero-current state, by en and by a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.param vdd=1.8

* clocks: 600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source
vdd vdd 0 {vdd}
vck1 ck1s 0 pulse(0 {vdd} 10n 5n 5n 803.33n 1666.67n)
vck2 ck2s 0 pulse(0 {vdd} 843.33n 5n 5n 803.33n 1666.67n)
rck1 ck1s ck1 100
rck2 ck2s ck2 100

* case en: supply up, en low for three periods, en rises at 5 us
ven ens 0 pwl(0 0 5u 0 5.005u {vdd})
ren ens en 100
xen vdd 0 en ck1 ck2 ea1 ea2 ea3 ea4 ea5 bias

* case ramp: en tied to a supply that ramps from 0 in 10 us
vramp vr 0 pwl(0 0 10u {vdd})
xramp vr 0 vr ck1 ck2 ra1 ra2 ra3 ra4 ra5 bias

* each output into the ota's own ib diode
.subckt otaload ib vss
vsense ib d 0
xm d d vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xle1 ea1 0 otaload
xle2 ea2 0 otaload
xle3 ea3 0 otaload
xle4 ea4 0 otaload
xle5 ea5 0 otaload
xlr1 ra1 0 otaload
xlr2 ra2 0 otaload
xlr3 ra3 0 otaload
xlr4 ra4 0 otaload
xlr5 ra5 0 otaload

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save i(v.xle1.vsense) i(v.xlr1.vsense)

* uic: every node starts at zero
tran 10n 45u uic

* final value: three whole periods at the end
meas tran fin_en avg i(v.xle1.vsense) from=40u to=45u
meas tran fin_ramp avg i(v.xlr1.vsense) from=40u to=45u

* start: last time ib1 lies outside 10% of its final value
let out_en = abs(i(v.xle1.vsense) - fin_en) gt 0.1*abs(fin_en)
let out_ramp = abs(i(v.xlr1.vsense) - fin_ramp) gt 0.1*abs(fin_ramp)
let t_start_en_us = vecmax(time*out_en)*1e6 - 5
let t_start_ramp_us = vecmax(time*out_ramp)*1e6

* a bias that stays near zero never started
if fin_en < 0.3e-6
  let t_start_en_us = 1000
end
if fin_ramp < 0.3e-6
  let t_start_ramp_us = 1000
end
let ib1_final_en_ua = fin_en*1e6
let ib1_final_ramp_ua = fin_ramp*1e6
let t_start_us = max(t_start_en_us, t_start_ramp_us)
print t_start_en_us t_start_ramp_us ib1_final_en_ua ib1_final_ramp_ua t_start_us
.endc
.end
