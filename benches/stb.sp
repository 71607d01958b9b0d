ota loop gain: each integrator's ota in its transfer phase, differential and common-mode loops
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/ota.spice

* integrator loads from design/units.json: integrating capacitor, every input branch on the
* virtual ground, and every reader of the output with its pcc capacitor (both phases at once)
.param cf1=9.51p cs1=4.09p cl1=11.29p
.param cf2=14.93p cs2=11.25p cl2=11.29p
.param cf3=7.87p cs3=5.73p cl3=8.73p
.param cf4=10.74p cs4=4.50p cl4=4.75p
.param cf5=5.32p cs5=4.91p cl5=5.72p
.param cwire=50f lbig=1e15

vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 0.9
rcm vcms vcm 500

* cmfb held in phase 1: refresh set a across out and ctrl, set b on vcm and vref
vp1 p1s 0 {vdd}
rp1 p1s p1 100
vp1b p1bs 0 0
rp1b p1bs p1b 100
vp2 p2s 0 0
rp2 p2s p2 100
vp2b p2bs 0 {vdd}
rp2b p2bs p2b 100
vrst rsts 0 0
rrst rsts rst 100

* ldc closes each loop at dc only, so the capacitive loop holds the operating point;
* ctrl has no dc path in one phase, so bsrv stands in for the cmfb's dc balance through lsrv.
* the loop gain is the return ratio of the non-reciprocal part of the two-node admittance
* (input and output for dm, ctrl and output for cm), from current injections in two runs:
* t = z12 (z12 - z21) / (z11 z22 - z12^2)

* int1
xo1 vdd vss i1p i1n o1p o1n vcm ib1 p1 p1b p2 p2b rst ota
iib1 vdd ib1 4u
cf1p o1p i1n {cf1}
cf1n o1n i1p {cf1}
cs1p i1p vcm {cs1}
cs1n i1n vcm {cs1}
cl1p o1p vss {cl1}
cl1n o1n vss {cl1}
cwi1p i1p vss {cwire}
cwi1n i1n vss {cwire}
cwo1p o1p vss {cwire}
cwo1n o1n vss {cwire}
ldc1p o1p i1n {lbig}
ldc1n o1n i1p {lbig}
bsrv1 srv1 0 v=0.7+100*((v(o1p)+v(o1n))/2-v(vcm))
lsrv1 srv1 xo1.ctrl {lbig}
idi1p 0 i1p dc 0 ac 1
idi1n i1n 0 dc 0 ac 1
ido1p 0 o1p dc 0 ac 0
ido1n o1n 0 dc 0 ac 0
icc1 0 xo1.ctrl dc 0 ac 1
ico1p 0 o1p dc 0 ac 0
ico1n 0 o1n dc 0 ac 0
* int2
xo2 vdd vss i2p i2n o2p o2n vcm ib2 p1 p1b p2 p2b rst ota
iib2 vdd ib2 4u
cf2p o2p i2n {cf2}
cf2n o2n i2p {cf2}
cs2p i2p vcm {cs2}
cs2n i2n vcm {cs2}
cl2p o2p vss {cl2}
cl2n o2n vss {cl2}
cwi2p i2p vss {cwire}
cwi2n i2n vss {cwire}
cwo2p o2p vss {cwire}
cwo2n o2n vss {cwire}
ldc2p o2p i2n {lbig}
ldc2n o2n i2p {lbig}
bsrv2 srv2 0 v=0.7+100*((v(o2p)+v(o2n))/2-v(vcm))
lsrv2 srv2 xo2.ctrl {lbig}
idi2p 0 i2p dc 0 ac 1
idi2n i2n 0 dc 0 ac 1
ido2p 0 o2p dc 0 ac 0
ido2n o2n 0 dc 0 ac 0
icc2 0 xo2.ctrl dc 0 ac 1
ico2p 0 o2p dc 0 ac 0
ico2n 0 o2n dc 0 ac 0
* int3
xo3 vdd vss i3p i3n o3p o3n vcm ib3 p1 p1b p2 p2b rst ota
iib3 vdd ib3 4u
cf3p o3p i3n {cf3}
cf3n o3n i3p {cf3}
cs3p i3p vcm {cs3}
cs3n i3n vcm {cs3}
cl3p o3p vss {cl3}
cl3n o3n vss {cl3}
cwi3p i3p vss {cwire}
cwi3n i3n vss {cwire}
cwo3p o3p vss {cwire}
cwo3n o3n vss {cwire}
ldc3p o3p i3n {lbig}
ldc3n o3n i3p {lbig}
bsrv3 srv3 0 v=0.7+100*((v(o3p)+v(o3n))/2-v(vcm))
lsrv3 srv3 xo3.ctrl {lbig}
idi3p 0 i3p dc 0 ac 1
idi3n i3n 0 dc 0 ac 1
ido3p 0 o3p dc 0 ac 0
ido3n o3n 0 dc 0 ac 0
icc3 0 xo3.ctrl dc 0 ac 1
ico3p 0 o3p dc 0 ac 0
ico3n 0 o3n dc 0 ac 0
* int4
xo4 vdd vss i4p i4n o4p o4n vcm ib4 p1 p1b p2 p2b rst ota
iib4 vdd ib4 4u
cf4p o4p i4n {cf4}
cf4n o4n i4p {cf4}
cs4p i4p vcm {cs4}
cs4n i4n vcm {cs4}
cl4p o4p vss {cl4}
cl4n o4n vss {cl4}
cwi4p i4p vss {cwire}
cwi4n i4n vss {cwire}
cwo4p o4p vss {cwire}
cwo4n o4n vss {cwire}
ldc4p o4p i4n {lbig}
ldc4n o4n i4p {lbig}
bsrv4 srv4 0 v=0.7+100*((v(o4p)+v(o4n))/2-v(vcm))
lsrv4 srv4 xo4.ctrl {lbig}
idi4p 0 i4p dc 0 ac 1
idi4n i4n 0 dc 0 ac 1
ido4p 0 o4p dc 0 ac 0
ido4n o4n 0 dc 0 ac 0
icc4 0 xo4.ctrl dc 0 ac 1
ico4p 0 o4p dc 0 ac 0
ico4n 0 o4n dc 0 ac 0
* int5
xo5 vdd vss i5p i5n o5p o5n vcm ib5 p1 p1b p2 p2b rst ota
iib5 vdd ib5 4u
cf5p o5p i5n {cf5}
cf5n o5n i5p {cf5}
cs5p i5p vcm {cs5}
cs5n i5n vcm {cs5}
cl5p o5p vss {cl5}
cl5n o5n vss {cl5}
cwi5p i5p vss {cwire}
cwi5n i5n vss {cwire}
cwo5p o5p vss {cwire}
cwo5n o5n vss {cwire}
ldc5p o5p i5n {lbig}
ldc5n o5n i5p {lbig}
bsrv5 srv5 0 v=0.7+100*((v(o5p)+v(o5n))/2-v(vcm))
lsrv5 srv5 xo5.ctrl {lbig}
idi5p 0 i5p dc 0 ac 1
idi5n i5n 0 dc 0 ac 1
ido5p 0 o5p dc 0 ac 0
ido5n o5n 0 dc 0 ac 0
icc5 0 xo5.ctrl dc 0 ac 1
ico5p 0 o5p dc 0 ac 0
ico5n 0 o5n dc 0 ac 0

.control
set num_threads=1
ac dec 40 10 1g

* second run: injection at the outputs
alter @idi1p[acmag]=0
alter @idi1n[acmag]=0
alter @icc1[acmag]=0
alter @ido1p[acmag]=1
alter @ido1n[acmag]=1
alter @ico1p[acmag]=0.5
alter @ico1n[acmag]=0.5
alter @idi2p[acmag]=0
alter @idi2n[acmag]=0
alter @icc2[acmag]=0
alter @ido2p[acmag]=1
alter @ido2n[acmag]=1
alter @ico2p[acmag]=0.5
alter @ico2n[acmag]=0.5
alter @idi3p[acmag]=0
alter @idi3n[acmag]=0
alter @icc3[acmag]=0
alter @ido3p[acmag]=1
alter @ido3n[acmag]=1
alter @ico3p[acmag]=0.5
alter @ico3n[acmag]=0.5
alter @idi4p[acmag]=0
alter @idi4n[acmag]=0
alter @icc4[acmag]=0
alter @ido4p[acmag]=1
alter @ido4n[acmag]=1
alter @ico4p[acmag]=0.5
alter @ico4n[acmag]=0.5
alter @idi5p[acmag]=0
alter @idi5n[acmag]=0
alter @icc5[acmag]=0
alter @ido5p[acmag]=1
alter @ido5n[acmag]=1
alter @ico5p[acmag]=0.5
alter @ico5n[acmag]=0.5
ac dec 40 10 1g

* return ratios
let tdm1 = ac2.v(i1p)-ac2.v(i1n)
let tdm1 = tdm1*(tdm1-(ac1.v(o1p)-ac1.v(o1n)))/((ac1.v(i1p)-ac1.v(i1n))*(ac2.v(o1p)-ac2.v(o1n))-tdm1*tdm1)
let tcm1 = ac2.v(xo1.ctrl)
let tcm1 = tcm1*(tcm1-(ac1.v(o1p)+ac1.v(o1n))/2)/(ac1.v(xo1.ctrl)*(ac2.v(o1p)+ac2.v(o1n))/2-tcm1*tcm1)
let tdm2 = ac2.v(i2p)-ac2.v(i2n)
let tdm2 = tdm2*(tdm2-(ac1.v(o2p)-ac1.v(o2n)))/((ac1.v(i2p)-ac1.v(i2n))*(ac2.v(o2p)-ac2.v(o2n))-tdm2*tdm2)
let tcm2 = ac2.v(xo2.ctrl)
let tcm2 = tcm2*(tcm2-(ac1.v(o2p)+ac1.v(o2n))/2)/(ac1.v(xo2.ctrl)*(ac2.v(o2p)+ac2.v(o2n))/2-tcm2*tcm2)
let tdm3 = ac2.v(i3p)-ac2.v(i3n)
let tdm3 = tdm3*(tdm3-(ac1.v(o3p)-ac1.v(o3n)))/((ac1.v(i3p)-ac1.v(i3n))*(ac2.v(o3p)-ac2.v(o3n))-tdm3*tdm3)
let tcm3 = ac2.v(xo3.ctrl)
let tcm3 = tcm3*(tcm3-(ac1.v(o3p)+ac1.v(o3n))/2)/(ac1.v(xo3.ctrl)*(ac2.v(o3p)+ac2.v(o3n))/2-tcm3*tcm3)
let tdm4 = ac2.v(i4p)-ac2.v(i4n)
let tdm4 = tdm4*(tdm4-(ac1.v(o4p)-ac1.v(o4n)))/((ac1.v(i4p)-ac1.v(i4n))*(ac2.v(o4p)-ac2.v(o4n))-tdm4*tdm4)
let tcm4 = ac2.v(xo4.ctrl)
let tcm4 = tcm4*(tcm4-(ac1.v(o4p)+ac1.v(o4n))/2)/(ac1.v(xo4.ctrl)*(ac2.v(o4p)+ac2.v(o4n))/2-tcm4*tcm4)
let tdm5 = ac2.v(i5p)-ac2.v(i5n)
let tdm5 = tdm5*(tdm5-(ac1.v(o5p)-ac1.v(o5n)))/((ac1.v(i5p)-ac1.v(i5n))*(ac2.v(o5p)-ac2.v(o5n))-tdm5*tdm5)
let tcm5 = ac2.v(xo5.ctrl)
let tcm5 = tcm5*(tcm5-(ac1.v(o5p)+ac1.v(o5n))/2)/(ac1.v(xo5.ctrl)*(ac2.v(o5p)+ac2.v(o5n))/2-tcm5*tcm5)

* phase margin of each loop at its unity-gain frequency
let mag_dm1 = db(tdm1)
let ph_dm1 = 180/pi*cph(tdm1)
meas ac f_dm1 when mag_dm1=0 fall=1
meas ac p_dm1 find ph_dm1 at=f_dm1
let pm_dm1 = 180+p_dm1
let fu_dm1 = f_dm1/1e6
echo "pm_dm_int1_deg = $&pm_dm1"
echo "fu_dm_int1_mhz = $&fu_dm1"
let mag_cm1 = db(tcm1)
let ph_cm1 = 180/pi*cph(tcm1)
meas ac f_cm1 when mag_cm1=0 fall=1
meas ac p_cm1 find ph_cm1 at=f_cm1
let pm_cm1 = 180+p_cm1
let fu_cm1 = f_cm1/1e6
echo "pm_cm_int1_deg = $&pm_cm1"
echo "fu_cm_int1_mhz = $&fu_cm1"
let mag_dm2 = db(tdm2)
let ph_dm2 = 180/pi*cph(tdm2)
meas ac f_dm2 when mag_dm2=0 fall=1
meas ac p_dm2 find ph_dm2 at=f_dm2
let pm_dm2 = 180+p_dm2
let fu_dm2 = f_dm2/1e6
echo "pm_dm_int2_deg = $&pm_dm2"
echo "fu_dm_int2_mhz = $&fu_dm2"
let mag_cm2 = db(tcm2)
let ph_cm2 = 180/pi*cph(tcm2)
meas ac f_cm2 when mag_cm2=0 fall=1
meas ac p_cm2 find ph_cm2 at=f_cm2
let pm_cm2 = 180+p_cm2
let fu_cm2 = f_cm2/1e6
echo "pm_cm_int2_deg = $&pm_cm2"
echo "fu_cm_int2_mhz = $&fu_cm2"
let mag_dm3 = db(tdm3)
let ph_dm3 = 180/pi*cph(tdm3)
meas ac f_dm3 when mag_dm3=0 fall=1
meas ac p_dm3 find ph_dm3 at=f_dm3
let pm_dm3 = 180+p_dm3
let fu_dm3 = f_dm3/1e6
echo "pm_dm_int3_deg = $&pm_dm3"
echo "fu_dm_int3_mhz = $&fu_dm3"
let mag_cm3 = db(tcm3)
let ph_cm3 = 180/pi*cph(tcm3)
meas ac f_cm3 when mag_cm3=0 fall=1
meas ac p_cm3 find ph_cm3 at=f_cm3
let pm_cm3 = 180+p_cm3
let fu_cm3 = f_cm3/1e6
echo "pm_cm_int3_deg = $&pm_cm3"
echo "fu_cm_int3_mhz = $&fu_cm3"
let mag_dm4 = db(tdm4)
let ph_dm4 = 180/pi*cph(tdm4)
meas ac f_dm4 when mag_dm4=0 fall=1
meas ac p_dm4 find ph_dm4 at=f_dm4
let pm_dm4 = 180+p_dm4
let fu_dm4 = f_dm4/1e6
echo "pm_dm_int4_deg = $&pm_dm4"
echo "fu_dm_int4_mhz = $&fu_dm4"
let mag_cm4 = db(tcm4)
let ph_cm4 = 180/pi*cph(tcm4)
meas ac f_cm4 when mag_cm4=0 fall=1
meas ac p_cm4 find ph_cm4 at=f_cm4
let pm_cm4 = 180+p_cm4
let fu_cm4 = f_cm4/1e6
echo "pm_cm_int4_deg = $&pm_cm4"
echo "fu_cm_int4_mhz = $&fu_cm4"
let mag_dm5 = db(tdm5)
let ph_dm5 = 180/pi*cph(tdm5)
meas ac f_dm5 when mag_dm5=0 fall=1
meas ac p_dm5 find ph_dm5 at=f_dm5
let pm_dm5 = 180+p_dm5
let fu_dm5 = f_dm5/1e6
echo "pm_dm_int5_deg = $&pm_dm5"
echo "fu_dm_int5_mhz = $&fu_dm5"
let mag_cm5 = db(tcm5)
let ph_cm5 = 180/pi*cph(tcm5)
meas ac f_cm5 when mag_cm5=0 fall=1
meas ac p_cm5 find ph_cm5 at=f_cm5
let pm_cm5 = 180+p_cm5
let fu_cm5 = f_cm5/1e6
echo "pm_cm_int5_deg = $&pm_cm5"
echo "fu_cm_int5_mhz = $&fu_cm5"

* least over the five
let pdm = pm_dm1
let pcm = pm_cm1
if pm_dm2 < pdm
  let pdm = pm_dm2
end
if pm_cm2 < pcm
  let pcm = pm_cm2
end
if pm_dm3 < pdm
  let pdm = pm_dm3
end
if pm_cm3 < pcm
  let pcm = pm_cm3
end
if pm_dm4 < pdm
  let pdm = pm_dm4
end
if pm_cm4 < pcm
  let pcm = pm_cm4
end
if pm_dm5 < pdm
  let pdm = pm_dm5
end
if pm_cm5 < pcm
  let pcm = pm_cm5
end
echo "pm_dm_min_deg = $&pdm"
echo "pm_cm_min_deg = $&pcm"
.endc
.end
