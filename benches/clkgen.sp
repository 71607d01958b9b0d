clkgen phases, non-overlap, early lead and idle current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/clkgen.spice
.param vdd=1.8
.param tper=1666.667n

vsup vdd 0 {vdd}
vgnd vss 0 0

* two-phase clocks, 5 ns edges, 20 ns gaps, 100 ohm
vc1 c1s 0 pulse(0 {vdd} 0 5n 5n {tper/2-30n} {tper})
rc1 c1s clk1 100
vc2 c2s 0 pulse(0 {vdd} {tper/2} 5n 5n {tper/2-30n} {tper})
rc2 c2s clk2 100

* enable: on at 2 us, off at 8 us
ven ens 0 pwl(0 0 2u 0 2.005u {vdd} 8u {vdd} 8.005u 0)
ren ens clk_en 1k

xdut vdd vss clk1 clk2 clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen

* switch gates
cl1 p1 0 1.5p
cl2 p1b 0 1.5p
cl3 p2 0 1.5p
cl4 p2b 0 1.5p
cl5 p1e 0 1p
cl6 p1eb 0 1p
cl7 p2e 0 1p
cl8 p2eb 0 1p

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(vdd) i(vsup)
tran 0.5n 20u
let half = v(vdd)[0]/2

* cycles starting at 3.33 us and 5 us
let gap = 1
let lead = 1
let edge = 0
foreach k 2 3
  let t0 = $k*1666.667e-9
  let th = t0 + 833.333e-9
  let t1 = t0 + 1666.667e-9
  meas tran a1 when v(p1)=$&half fall=1 from=$&t0 to=$&t1
  meas tran a2 when v(p1b)=$&half rise=1 from=$&t0 to=$&t1
  meas tran a3 when v(p1e)=$&half fall=1 from=$&t0 to=$&t1
  meas tran a4 when v(p1eb)=$&half rise=1 from=$&t0 to=$&t1
  meas tran b1 when v(p2)=$&half rise=1 from=$&th to=$&t1
  meas tran b2 when v(p2b)=$&half fall=1 from=$&th to=$&t1
  meas tran b3 when v(p2e)=$&half rise=1 from=$&th to=$&t1
  meas tran b4 when v(p2eb)=$&half fall=1 from=$&th to=$&t1
  meas tran c1 when v(p2)=$&half fall=1 from=$&th to=$&t1
  meas tran c2 when v(p2b)=$&half rise=1 from=$&th to=$&t1
  meas tran c3 when v(p2e)=$&half fall=1 from=$&th to=$&t1
  meas tran c4 when v(p2eb)=$&half rise=1 from=$&th to=$&t1
  let t2 = t1 + 833.333e-9
  meas tran d1 when v(p1)=$&half rise=1 from=$&t1 to=$&t2
  meas tran d2 when v(p1b)=$&half fall=1 from=$&t1 to=$&t2
  meas tran d3 when v(p1e)=$&half rise=1 from=$&t1 to=$&t2
  meas tran d4 when v(p1eb)=$&half fall=1 from=$&t1 to=$&t2
  let end1 = max(max(a1, a2), max(a3, a4))
  let beg2 = min(min(b1, b2), min(b3, b4))
  let end2 = max(max(c1, c2), max(c3, c4))
  let beg1 = min(min(d1, d2), min(d3, d4))
  let gap = min(gap, min(beg2 - end1, beg1 - end2))
  let lead = min(lead, min(min(a1 - a3, a2 - a4), min(c1 - c3, c2 - c4)))
end
let nonoverlap = gap/1n
let early = lead/1n
echo "nonoverlap_min_ns = $&nonoverlap"
echo "early_lead_min_ns = $&early"

* edges of the late and early lines
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran tf_p1 trig v(p1) val=$&hi td=5u fall=1 targ v(p1) val=$&lo td=5u fall=1
meas tran tr_p1b trig v(p1b) val=$&lo td=5u rise=1 targ v(p1b) val=$&hi td=5u rise=1
meas tran tf_p1e trig v(p1e) val=$&hi td=5u fall=1 targ v(p1e) val=$&lo td=5u fall=1
let edge = max(max(tf_p1, tr_p1b), tf_p1e)/1n
echo "edge_max_ns = $&edge"

* running, two periods
meas tran irun avg i(vsup) from=3.3333u to=6.6667u
let iruna = -irun/1u
echo "idd_run_ua = $&iruna"

* idle: enable low from 8 us
meas tran iavg avg i(vsup) from=10u to=20u
let idd = -iavg/1n
echo "idd_static_na = $&idd"
meas tran hi1 max v(p1) from=12u to=20u
meas tran hi2 max v(p2) from=12u to=20u
meas tran hi3 max v(p1e) from=12u to=20u
meas tran hi4 max v(p2e) from=12u to=20u
meas tran lo1 min v(p1b) from=12u to=20u
meas tran lo2 min v(p2b) from=12u to=20u
meas tran lo3 min v(p1eb) from=12u to=20u
meas tran lo4 min v(p2eb) from=12u to=20u
let vtop = v(vdd)[0]
let offmv = max(max(max(hi1, hi2), max(hi3, hi4)), vtop - min(min(lo1, lo2), min(lo3, lo4)))/1m
echo "off_level_err_mv = $&offmv"
.endc
.end
