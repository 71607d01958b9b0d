ota large-signal transconductance, input capacitance and supply current
.param cwire=50f lbig=1e15

vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 0.9
rcm vcms vcm 500

* cmfb held in phase 1, reset released
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrst rst 0 0

* differential input about 0.9 v
vid d 0 dc 0 ac 1
vicm icm 0 0.9

* one ota under test, biased into ib by a copy of a bias cell output; vshort holds the
* outputs together, so its current is what the ota pushes into outp and draws from outn
.subckt otatransfer ib vdd vss vcm d icm p1 p1b p2 p2b rst
vsup vdd vdl 0
vsib ib ibo 0
einp inp icm d 0 0.5
einn inn icm d 0 -0.5
xo vdl vss inp inn outp outn vcm ibo p1 p1b p2 p2b rst ota
vshort outp outn 0
cwop outp vss {cwire}
cwon outn vss {cwire}
* ctrl has no dc path while the switches are static: bsrv stands in for the cmfb's dc balance
bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
lsrv srv xo.ctrl {lbig}
.ends
.end
