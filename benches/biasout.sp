bias: each output against its count of reference units
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias.spice
.include benches/bias_units.spice
.param vdd=1.8
.param tclk={1/600k} tedge=5n tgap=20n

* clocks as the filter's bench: 600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source
vdd vdd 0 {vdd}
vck1 ck1s 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2s 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rck1 ck1s ck1 100
rck2 ck2s ck2 100

* en low for three periods, then high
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
let k = 0
while k < nref
  set unit = "@m.xdut.xmp3_{$&k}.msky130_fd_pr__pfet_01v8_lvt[id]"
  save $unit
  let k = k + 1
end
save i(v.xl1.vsense) i(v.xl2.vsense) i(v.xl3.vsense) i(v.xl4.vsense) i(v.xl5.vsense) i(vdd)
tran 10n 40u

* six whole periods after start-up; a failed measure keeps its old value, so each starts at -1
let k = 0
let iref = 0
let missing = 0
while k < nref
  set unit = "@m.xdut.xmp3_{$&k}.msky130_fd_pr__pfet_01v8_lvt[id]"
  let iunit = -1
  meas tran iunit avg $unit from=30u to=40u
  if iunit < 0
    let missing = missing + 1
  end
  let iref = iref + iunit
  let k = k + 1
end
let iout = vector(5)
let count = vector(5)
let count[0] = n1
let count[1] = n2
let count[2] = n3
let count[3] = n4
let count[4] = n5
let k = 1
while k <= 5
  let iavg = -1
  meas tran iavg avg i(v.xl{$&k}.vsense) from=30u to=40u
  if iavg < 0
    let missing = missing + 1
  end
  let iout[k - 1] = iavg
  let k = k + 1
end
let idd = 1
meas tran idd avg i(vdd) from=30u to=40u
if idd > 0
  let missing = missing + 1
end

let iunit_ua = iref/nref*1e6
let ratio = iout/(count*iref/nref)
let ib_error_pct = vecmax(abs(ratio - 1))*100
let idd_bias_ua = (-idd - 5*mean(iout))*1e6
let ib1_ua = iout[0]*1e6
let ib2_ua = iout[1]*1e6
let ib3_ua = iout[2]*1e6
let ib4_ua = iout[3]*1e6
let ib5_ua = iout[4]*1e6

* a bias that never started, or a measure that found nothing, fails the row
if missing > 0
  let ib_error_pct = 1000
end
if iunit_ua < 0.02
  let ib_error_pct = 1000
end
echo "iunit_ua = $&iunit_ua"
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"
echo "ib5_ua = $&ib5_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "ib_error_pct = $&ib_error_pct"
.endc
.end
