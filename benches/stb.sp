ota loop gain: each integrator's ota in each clock phase with that phase's loads, differential and common-mode loops
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/ota.spice
.include build/xschem/bias.spice

* loads per integrator and phase; benches/stbloads.py writes them from design/units.json
.include benches/stbloads.spice
.param cwire=40f
* lbig is 1 kH in the bias transient (at 1e15 H ngspice's first time step fails); the control
* block sets the 1e15 H that opens each loop above 1 mHz before the .op and .ac
.param lbig=1e3
.param tclk={1/600k} tedge=5n tgap=20n
.param adm=1 acm=1 aout=0

* the bias transient's operating point, ten OTAs with their dc loops closed through lbig and a
* common-mode servo of gain 100, needs more than ngspice's 100 newton iterations at tt with the
* drawn OTA extracted, under the kit's compatibility mode (hsa); at ff_hot it still comes from
* ngspice's transient fallback (doc/failures.md, stb bench: no operating point at tt with the
* drawn OTA and int1 at 36 units)
.options itl1=1000

vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 0.9
rcm vcms vcm 500
vrst rsts 0 0
rrst rsts rst 100

* clocks held in each phase; the cmfb refreshes one capacitor set in each
vhi hi 0 {vdd}
vlo lo 0 0
rhi hi ckhi 100
rlo lo cklo 100

* ldc closes the loop at dc only, so the capacitive loop holds the operating point;
* ctrl has no dc path in one phase, so bsrv stands in for the cmfb's dc balance through lsrv.
* the loop gain is the return ratio of the non-reciprocal part of the two-node admittance
* (input and output for dm, ctrl and output for cm), from current injections in two runs:
* t = z12 (z12 - z21) / (z11 z22 - z12^2)
.subckt stbloop vdd vss vcm ib p1 p1b p2 p2b rst cf=1p cvg=0 cout=0
xo vdd vss ip in op on vcm ib p1 p1b p2 p2b rst ota
cfp op in {cf}
cfn on ip {cf}
cvgp ip vcm {cvg+1f}
cvgn in vcm {cvg+1f}
cwp ip vss {cwire}
cwn in vss {cwire}
cop op vss {cout}
con on vss {cout}
ldcp op in {lbig}
ldcn on ip {lbig}
bsrv srv 0 v=0.7+100*((v(op)+v(on))/2-v(vcm))
lsrv srv xo.ctrl {lbig}
idip 0 ip dc 0 ac {adm}
idin in 0 dc 0 ac {adm}
idop 0 op dc 0 ac {aout}
idon on 0 dc 0 ac {aout}
icc 0 xo.ctrl dc 0 ac {acm}
icop 0 op dc 0 ac {aout/2}
icon 0 on dc 0 ac {aout/2}
.ends

* bias: two bias cells, xba for the phase-1 loops and xbb for the phase-2 loops, so that loop k
* of each phase carries output ibk of a whole cell, with the counts of the built netlist and
* each cell loaded as in the filter (each output into one ota's ib diode); copies of the output
* devices on one held gate would need the counts retyped or generated here.
* both cells run on the filter's clocks (600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm
* source), en rising after two periods; vsibkp carries loop kp's bias current
vck1 ck1s 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2s 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rck1 ck1s ck1 100
rck2 ck2s ck2 100
ven ens 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd})
ren ens en 100
xba vdd vss en ck1 ck2 iba1 iba2 iba3 iba4 iba5 bias
xbb vdd vss en ck1 ck2 ibb1 ibb2 ibb3 ibb4 ibb5 bias
vsib11 iba1 ib11 0
vsib21 iba2 ib21 0
vsib31 iba3 ib31 0
vsib41 iba4 ib41 0
vsib51 iba5 ib51 0
vsib12 ibb1 ib12 0
vsib22 ibb2 ib22 0
vsib32 ibb3 ib32 0
vsib42 ibb4 ib42 0
vsib52 ibb5 ib52 0

* the bias cell's resistor is a switched capacitor, so it has no dc operating point: after the
* transient each cell's output mirror gate pg is held where the transient left it, through
* rholda/b (open in the transient), so that the .op and .ac see the cell's own output devices
* at their current and output resistance
vholda holda 0 0
rholda xba.pg holda 1e12
vholdb holdb 0 0
rholdb xbb.pg holdb 1e12

* loops: integrator, then phase
xl11 vdd vss vcm ib11 ckhi cklo cklo ckhi rst stbloop cf={cf11} cvg={cvg11} cout={cout11}
xl12 vdd vss vcm ib12 cklo ckhi ckhi cklo rst stbloop cf={cf12} cvg={cvg12} cout={cout12}
xl21 vdd vss vcm ib21 ckhi cklo cklo ckhi rst stbloop cf={cf21} cvg={cvg21} cout={cout21}
xl22 vdd vss vcm ib22 cklo ckhi ckhi cklo rst stbloop cf={cf22} cvg={cvg22} cout={cout22}
xl31 vdd vss vcm ib31 ckhi cklo cklo ckhi rst stbloop cf={cf31} cvg={cvg31} cout={cout31}
xl32 vdd vss vcm ib32 cklo ckhi ckhi cklo rst stbloop cf={cf32} cvg={cvg32} cout={cout32}
xl41 vdd vss vcm ib41 ckhi cklo cklo ckhi rst stbloop cf={cf41} cvg={cvg41} cout={cout41}
xl42 vdd vss vcm ib42 cklo ckhi ckhi cklo rst stbloop cf={cf42} cvg={cvg42} cout={cout42}
xl51 vdd vss vcm ib51 ckhi cklo cklo ckhi rst stbloop cf={cf51} cvg={cvg51} cout={cout51}
xl52 vdd vss vcm ib52 cklo ckhi ckhi cklo rst stbloop cf={cf52} cvg={cvg52} cout={cout52}

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck

* bias transient: 27 periods; pg and the currents averaged over the last three whole periods,
* and the currents over the three before them to see that they have settled
save v(xba.pg) v(xbb.pg) i(vsib11) i(vsib21) i(vsib31) i(vsib41) i(vsib51) i(vsib12) i(vsib22) i(vsib32) i(vsib42) i(vsib52)
tran 10n 45u
let tlate = 24/600e3
let tend = 27/600e3
let tearly = 21/600e3
* each measure is set to -1 first: a measure that finds nothing then reads as no bias
let vpga = -1
let vpgb = -1
meas tran vpga avg v(xba.pg) from=$&tlate to=$&tend
meas tran vpgb avg v(xbb.pg) from=$&tlate to=$&tend
echo "vpg_ph1_v = $&vpga"
echo "vpg_ph2_v = $&vpgb"
* a cell that did not start leaves its outputs at leakage (about 40 pA at tt); the 0.2 uA floor
* is a tenth of the nominal of an output of 10 units of 0.2 uA (design/currents.json), and less
* than a tenth for every output of more units
set ibfloor = 0.2e-6
set nobias = 0
foreach phase 1 2
foreach int 1 2 3 4 5
  let ibl = -1
  let ibe = -1
  meas tran ibl avg i(vsib{$int}{$phase}) from=$&tlate to=$&tend
  meas tran ibe avg i(vsib{$int}{$phase}) from=$&tearly to=$&tlate
  if ibl < $ibfloor
    echo "stb: the bias cell gave int{$int} in phase {$phase} $&ibl A, under the 0.2 uA floor: it did not start"
    set nobias = 1
  end
  if abs(ibl-ibe) > 0.01*abs(ibl)
    echo "stb: the bias current of int{$int} in phase {$phase} still moves: $&ibe A, then $&ibl A"
    set nobias = 1
  end
end
end
if vpga < 0
  set nobias = 1
end
if vpgb < 0
  set nobias = 1
end
set vpgav = "$&vpga"
set vpgbv = "$&vpgb"

* the loops opened above 1 mHz, then pg held through 1 mohm: the .op's en is low, and the
* power-down switch's current into pg (well under 1 mA) moves it by under 1 uV.  reset undoes
* every alter, so the holds are set again after each
alterparam lbig=1e15
reset
alter vholda dc = $vpgav
alter rholda = 1m
alter vholdb dc = $vpgbv
alter rholdb = 1m
save all
op
foreach phase 1 2
foreach int 1 2 3 4 5
  let ibop = i(vsib{$int}{$phase})
  let ibop_ua = ibop*1e6
  echo "ib_int{$int}_ph{$phase}_ua = $&ibop_ua"
  if ibop < $ibfloor
    echo "stb: int{$int} in phase {$phase} carries $&ibop A at the held gate, under the 0.2 uA floor"
    set nobias = 1
  end
end
end

ac dec 40 10 1g
alterparam adm=0
alterparam acm=0
alterparam aout=1
reset
alter vholda dc = $vpgav
alter rholda = 1m
alter vholdb dc = $vpgbv
alter rholdb = 1m
ac dec 40 10 1g

let pdm = 1000
let pcm = 1000
foreach int 1 2 3 4 5
foreach phase 1 2
  let vi1 = ac1.v(xl{$int}{$phase}.ip)-ac1.v(xl{$int}{$phase}.in)
  let vo1 = ac1.v(xl{$int}{$phase}.op)-ac1.v(xl{$int}{$phase}.on)
  let vi2 = ac2.v(xl{$int}{$phase}.ip)-ac2.v(xl{$int}{$phase}.in)
  let vo2 = ac2.v(xl{$int}{$phase}.op)-ac2.v(xl{$int}{$phase}.on)
  let tdm = vi2*(vi2-vo1)/(vi1*vo2-vi2*vi2)
  let vc1 = ac1.v(xl{$int}{$phase}.xo.ctrl)
  let oc1 = (ac1.v(xl{$int}{$phase}.op)+ac1.v(xl{$int}{$phase}.on))/2
  let vc2 = ac2.v(xl{$int}{$phase}.xo.ctrl)
  let oc2 = (ac2.v(xl{$int}{$phase}.op)+ac2.v(xl{$int}{$phase}.on))/2
  let tcm = vc2*(vc2-oc1)/(vc1*oc2-vc2*vc2)
  let mag_dm = db(tdm)
  let ph_dm = 180/pi*cph(tdm)
  let mag_cm = db(tcm)
  let ph_cm = 180/pi*cph(tcm)

  * a failed measure keeps the previous loop's value, so each is cleared first
  let f_dm = -1
  let f_cm = -1
  meas ac f_dm when mag_dm=0 fall=1
  meas ac f_cm when mag_cm=0 fall=1
  if f_dm > 0
    meas ac p_dm find ph_dm at=f_dm
    let pm_dm = 180+p_dm
  else
    let pm_dm = -180
    echo "stb: int{$int} in phase {$phase} has no differential unity-gain crossing"
  end
  if f_cm > 0
    meas ac p_cm find ph_cm at=f_cm
    let pm_cm = 180+p_cm
  else
    let pm_cm = -180
    echo "stb: int{$int} in phase {$phase} has no common-mode unity-gain crossing"
  end
  let fu_dm = f_dm/1e6
  let fu_cm = f_cm/1e6
  echo "pm_dm_int{$int}_ph{$phase}_deg = $&pm_dm"
  echo "fu_dm_int{$int}_ph{$phase}_mhz = $&fu_dm"
  echo "pm_cm_int{$int}_ph{$phase}_deg = $&pm_cm"
  echo "fu_cm_int{$int}_ph{$phase}_mhz = $&fu_cm"
  if pm_dm < pdm
    let pdm = pm_dm
  end
  if pm_cm < pcm
    let pcm = pm_cm
  end
end
end

if $nobias = 1
  echo "stb: a bias cell did not start or had not settled; every margin fails"
  let pdm = -180
  let pcm = -180
end
echo "pm_dm_min_deg = $&pdm"
echo "pm_cm_min_deg = $&pcm"
.endc
.end
