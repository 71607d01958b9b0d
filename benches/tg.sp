tg and tgv on-resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/tg.spice
.include build/xschem/tgv.spice
.param vdd=1.8

vsup vdd 0 {vdd}
vgnd vss 0 0

* switches closed
vck ckd 0 {vdd}
rck ckd ck 100
rckb ckb 0 100

* 1 mV across each switch
va1 a1 0 0.65
vb1 b1 0 0.651
xs1 a1 b1 ck ckb vdd vss tg
va2 a2 0 0.9
vb2 b2 0 0.901
xs2 a2 b2 ck ckb vdd vss tg
va3 a3 0 1.15
vb3 b3 0 1.151
xs3 a3 b3 ck ckb vdd vss tg
va4 a4 0 0.65
vb4 b4 0 0.651
xv4 a4 b4 ck ckb vdd vss tgv
va5 a5 0 0.9
vb5 b5 0 0.901
xv5 a5 b5 ck ckb vdd vss tgv
va6 a6 0 1.15
vb6 b6 0 1.151
xv6 a6 b6 ck ckb vdd vss tgv

* 3 pF sampled through tg, 0.5 V step
vstep sd 0 pwl(0 0.65 10n 0.65 15n 1.15)
rstep sd sa 100
xs7 sa sc ck ckb vdd vss tg
cs sc 0 3p

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
op
let r1 = 1m/abs(i(vb1))
let r2 = 1m/abs(i(vb2))
let r3 = 1m/abs(i(vb3))
let r4 = 1m/abs(i(vb4))
let r5 = 1m/abs(i(vb5))
let r6 = 1m/abs(i(vb6))
echo "ron_tg_065_ohm = $&r1"
echo "ron_tg_090_ohm = $&r2"
echo "ron_tg_115_ohm = $&r3"
echo "ron_tgv_065_ohm = $&r4"
echo "ron_tgv_090_ohm = $&r5"
echo "ron_tgv_115_ohm = $&r6"
let rtg = max(max(r1, r2), r3)
let rtgv = max(max(r4, r5), r6)
echo "ron_tg_max_ohm = $&rtg"
echo "ron_tgv_max_ohm = $&rtgv"

* h5's 5.1 pF through two virtual-ground switches in series, at 0.9 V
let rc_h5 = 2*r5*5.1p*1e9
echo "rc_tgv_h5_ns = $&rc_h5"
tran 0.1n 400n
meas tran t01 when v(sc)=1.1499 cross=1
let settle = (t01 - 10n)/1n
echo "settle_tg_3p_ns = $&settle"
.endc
.end
