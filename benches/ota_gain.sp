ota dc gain against output swing, and supply current
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/ota.spice
.param cl=1.5p cwire=50f lbig=1e15 cbig=1

vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vddo 0
vcms vcms 0 0.9
rcm vcms vcm 500
iib vdd ib 4u

* cmfb held in phase 1, reset released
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

xo vddo vss inp inn outp outn vcm ib p1 p1b p2 p2b rst ota
clp outp vss {cl}
cln outn vss {cl}
cwip inp vss {cwire}
cwin inn vss {cwire}
cwop outp vss {cwire}
cwon outn vss {cwire}

* unity feedback at dc only: vsetp and vsetn put the differential output at vod,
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

* ctrl has no dc path while the switches are static: bsrv stands in for the cmfb's dc balance
bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
lsrv srv xo.ctrl {lbig}

.control
set num_threads=1
op
let idd = i(vidd)*1e6
echo "idd_ua = $&idd"

* small-signal gain at 1 mHz, vod from -0.5 to 0.5 V (0.25 V a side)
set amin = 1000
foreach half -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25
  alter vsetp dc = $half
  alter vsetn dc = $half
  op
  let vod = v(outp)-v(outn)
  let vocm = (v(outp)+v(outn))/2
  set vodv = "$&vod"
  set vocmv = "$&vocm"
  ac lin 1 1m 1m
  let a = real(db((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "vod $vodv V, vocm $vocmv V: gain $&a dB"
  if a < $amin
    set amin = "$&a"
  end
  if $half = 0
    set a0 = "$&a"
  end
end
echo "a0_db = $a0"
echo "a_swing_db = $amin"
.endc
.end
