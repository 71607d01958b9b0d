ota dc gain against output swing, and supply current, biased from the bias cell
.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/ota.spice
.include build/xschem/bias.spice
.param cl=1.5p cwire=50f
* lbig and cbig are 1 kH and 1 uF in the bias transient (at 1e15 H and 1 F ngspice's first time
* step fails), still open and shorted over its 40 us; the control block sets the 1e15 H and 1 F
* that open the loop at the ac analysis's 1 mHz before the .op
.param lbig=1e3 cbig=1u
.param tclk={1/600k} tedge=5n tgap=20n

vdd vdd 0 {vdd}
vss vss 0 0
vidd vdd vddo 0
vcms vcms 0 0.9
rcm vcms vcm 500

* the bias cell on the filter's clocks (600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source),
* en rising after three periods; its output ib2 (int2's count of units) biases the ota through
* vsib, the other outputs go into the ota's own ib diode
vck1 ck1s 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2s 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rck1 ck1s ck1 100
rck2 ck2s ck2 100
ven ens 0 pwl(0 0 5u 0 5.005u {vdd})
ren ens en 100
xb vdd vss en ck1 ck2 ib1 ib2 ib3 ib4 ib5 bias
vsib ib2 ib 0
.subckt otadiode ib vss
xm ib ib vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
.ends
xl1 ib1 vss otadiode
xl3 ib3 vss otadiode
xl4 ib4 vss otadiode
xl5 ib5 vss otadiode

* the bias cell's resistor is a switched capacitor, so it has no dc operating point: after the
* transient its output mirror's gate is held where the transient left it, through rhold
* (open in the transient), so that the .op and .ac see its own output devices at their current
vhold hold 0 0
rhold xb.pg hold 1e12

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
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(xb.pg) i(vsib)
tran 10n 40u
* six whole periods after start-up; a measure that finds nothing leaves vpg undefined, and the
* alter that uses it then stops the run; a transient cut short of the window measures 0, so a
* bias current under 0.1 uA fails every gain figure
meas tran vpg avg v(xb.pg) from=30u to=40u
meas tran ibt avg i(vsib) from=30u to=40u
set nobias = 0
if ibt < 1e-7
  set nobias = 1
end
let ib_tran_ua = ibt*1e6
echo "vpg_v = $&vpg"
echo "ib_tran_ua = $&ib_tran_ua"
* pg held through 1 mohm: the .op's en is low, and the power-down switch's current into pg
* (well under 1 mA) moves it by under 1 uV
alter vhold dc = $&vpg
alter rhold = 1m
alter lfp = 1e15
alter lfn = 1e15
alter lsrv = 1e15
alter cacp = 1
alter cacn = 1
save all
op
let idd = i(vidd)*1e6
let ib_ua = i(vsib)*1e6
echo "idd_ua = $&idd"
echo "ib_ua = $&ib_ua"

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
if $nobias = 1
  echo "ota_gain: the bias cell gave no current in the transient"
  set a0 = -1000
  set amin = -1000
end
echo "a0_db = $a0"
echo "a_swing_db = $amin"
.endc
.end
