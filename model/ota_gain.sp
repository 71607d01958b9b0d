ota dc gain against differential output, and input-referred noise at mid swing
.param cl=1.5p cwire=50f lbig=1e15 cbig=1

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

xo vdd vss inp inn outp outn vcm ib p1 p1b p2 p2b rst ota
clp outp vss {cl}
cln outn vss {cl}
cwip inp vss {cwire}
cwin inn vss {cwire}
cwop outp vss {cwire}
cwon outn vss {cwire}

* unity feedback at dc only: vsetp and vsetn put the differential output at 2 x half,
* while the ac input reaches the gates through cbig with the loop open
vsetp sp inn 0
lfp outp sp {lbig}
vsetn inp sn 0
lfn outn sn {lbig}
vac acs 0 dc 0 ac 1
eacp acp 0 acs 0 0.5
eacn acn 0 acs 0 -0.5
cacp acp inp {cbig}
cacn acn inn {cbig}

bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
lsrv srv xo.ctrl {lbig}

.control
set num_threads=1
noise v(outp,outn) vac dec 20 1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
foreach half -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alter vsetp dc = $half
  alter vsetn dc = $half
  op
  let vod = v(outp)-v(outn)
  set vodv = "$&vod"
  ac lin 1 1m 1m
  let a = real(db((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "gain_point $vodv $&a"
end
.endc
.end
