ota large-signal transconductance, input capacitance and supply current, and one mim unit
.param cwire=50f lbig=1e15

vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 0.9
rcm vcms vcm 500
iib vdd ib 4u

* cmfb held in phase 1, reset released
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrst rst 0 0

* differential input about 0.9 v; vshort holds the outputs together, so its
* current is what the ota pushes into outp and draws from outn
vid d 0 dc 0 ac 1
vicm icm 0 0.9
einp inp icm d 0 0.5
einn inn icm d 0 -0.5
xo vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b rst ota
vshort outp outn 0
cwop outp vss {cwire}
cwon outn vss {cwire}

* ctrl has no dc path while the switches are static: bsrv stands in for the cmfb's dc balance
bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
lsrv srv xo.ctrl {lbig}

* one capacitor unit at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
ac lin 1 1k 1k
let gm = real(i(vshort))
echo "gm_s = $&gm"
ac lin 1 1meg 1meg
let cin = abs(imag(i(einp)))/(2*pi*1e6*0.5)
let cunit = abs(imag(i(vunit)))/(2*pi*1e6)
echo "cin_f = $&cin"
echo "cunit_f = $&cunit"
dc vid -0.6 0.6 0.005
wrdata transfer.txt i(vshort)
.endc
.end
