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


* bottom-plate-sampled branches (br_d, br_f): each one's tg at the widths of its instance in
* netlist/sec1.spice, hiq.spice and loq.spice, 1 mV across, swept over the signal's 0.65 to 1.15 V
vsw sw 0 0.9
vd_s1a b_s1a sw 1m
xb_s1a sw b_s1a ck ckb vdd vss tg wn=2 wp=6
vd_s1b b_s1b sw 1m
xb_s1b sw b_s1b ck ckb vdd vss tg wn=2 wp=6
vd_s1d b_s1d sw 1m
xb_s1d sw b_s1d ck ckb vdd vss tg wn=3.5 wp=10.5
vd_h1 b_h1 sw 1m
xb_h1 sw b_h1 ck ckb vdd vss tg wn=7.5 wp=22.5
vd_h5 b_h5 sw 1m
xb_h5 sw b_h5 ck ckb vdd vss tg wn=8 wp=24
vd_h6 b_h6 sw 1m
xb_h6 sw b_h6 ck ckb vdd vss tg wn=2.5 wp=7.5
vd_h2 b_h2 sw 1m
xb_h2 sw b_h2 ck ckb vdd vss tg wn=6 wp=18
vd_h7 b_h7 sw 1m
xb_h7 sw b_h7 ck ckb vdd vss tg wn=2 wp=6
vd_l1 b_l1 sw 1m
xb_l1 sw b_l1 ck ckb vdd vss tg wn=4.5 wp=13.5
vd_l5 b_l5 sw 1m
xb_l5 sw b_l5 ck ckb vdd vss tg wn=3 wp=9
vd_l2 b_l2 sw 1m
xb_l2 sw b_l2 ck ckb vdd vss tg wn=4.5 wp=13.5
vd_l4 b_l4 sw 1m
xb_l4 sw b_l4 ck ckb vdd vss tg wn=2.5 wp=7.5

* one capacitor unit at this corner: a branch's C is its unit count times this
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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

set r_tgv_090 = $&r5

ac lin 1 1meg 1meg
let cunit = abs(imag(i(vunit)))/(2*pi*1e6)
set c_unit = $&cunit

* each branch: R, the tg's highest on-resistance over the signal range, times C
dc vsw 0.65 1.15 0.005
let rc_s1a = vecmax(1m/abs(i(vd_s1a)))*9*$c_unit*1e9
echo "rc_s1a_ns = $&rc_s1a"
let rc_s1b = vecmax(1m/abs(i(vd_s1b)))*11*$c_unit*1e9
echo "rc_s1b_ns = $&rc_s1b"
let rc_s1d = vecmax(1m/abs(i(vd_s1d)))*20*$c_unit*1e9
echo "rc_s1d_ns = $&rc_s1d"
let rc_h1 = vecmax(1m/abs(i(vd_h1)))*45*$c_unit*1e9
echo "rc_h1_ns = $&rc_h1"
let rc_h5 = vecmax(1m/abs(i(vd_h5)))*50*$c_unit*1e9
echo "rc_h5_ns = $&rc_h5"
let rc_h6 = vecmax(1m/abs(i(vd_h6)))*15*$c_unit*1e9
echo "rc_h6_ns = $&rc_h6"
let rc_h2 = vecmax(1m/abs(i(vd_h2)))*36*$c_unit*1e9
echo "rc_h2_ns = $&rc_h2"
let rc_h7 = vecmax(1m/abs(i(vd_h7)))*2*$c_unit*1e9
echo "rc_h7_ns = $&rc_h7"
let rc_l1 = vecmax(1m/abs(i(vd_l1)))*26*$c_unit*1e9
echo "rc_l1_ns = $&rc_l1"
let rc_l5 = vecmax(1m/abs(i(vd_l5)))*18*$c_unit*1e9
echo "rc_l5_ns = $&rc_l5"
let rc_l2 = vecmax(1m/abs(i(vd_l2)))*27*$c_unit*1e9
echo "rc_l2_ns = $&rc_l2"
let rc_l4 = vecmax(1m/abs(i(vd_l4)))*15*$c_unit*1e9
echo "rc_l4_ns = $&rc_l4"
let rc_worst = max(max(max(max(max(max(max(max(max(max(max(rc_s1a, rc_s1b), rc_s1d), rc_h1), rc_h5), rc_h6), rc_h2), rc_h7), rc_l1), rc_l5), rc_l2), rc_l4)
echo "branch_switch_rc_ns = $&rc_worst"

* h5's path in either phase: its tg (worst over the signal range) and one virtual-ground
* switch (at vcm) in series with its 5.1 pF
let rc_h5_path = (vecmax(1m/abs(i(vd_h5))) + $r_tgv_090)*5.1p*1e9
echo "rc_tgv_h5_ns = $&rc_h5_path"
tran 0.1n 400n
meas tran t01 when v(sc)=1.1499 cross=1
let settle = (t01 - 10n)/1n
echo "settle_tg_3p_ns = $&settle"
.endc
.end
