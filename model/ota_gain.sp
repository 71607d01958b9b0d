ota dc gain against differential output, and input-referred noise at mid swing
.param cl=1.5p cwire=50f lbig=1e15 cbig=1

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

* half the differential output, set at dc, and the ac input
vset set 0 dc 0
vac acs 0 dc 0 ac 1
eacp acp 0 acs 0 0.5
eacn acn 0 acs 0 -0.5

* unity feedback at dc only: esetp and esetn put the differential output at 2 x set,
* while the ac input reaches the gates through cbig with the loop open
.subckt otagain ib vdd vss vcm acp acn set p1 p1b p2 p2b rst outp outn
xo vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b rst ota
clp outp vss {cl}
cln outn vss {cl}
cwip inp vss {cwire}
cwin inn vss {cwire}
cwop outp vss {cwire}
cwon outn vss {cwire}
esetp sp inn set 0 1
lfp outp sp {lbig}
esetn inp sn set 0 1
lfn outn sn {lbig}
cacp acp inp {cbig}
cacn acn inn {cbig}
bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
lsrv srv xo.ctrl {lbig}
.ends
.end
