bias cell on the bench clocks, each output into the bias input of an ota
.param tclk={1/600k} tedge=5n tgap=20n

vdd vdd 0 {vdd}
vss vss 0 0
vcms vcms 0 0.9
rcm vcms vcm 500
vicm icm 0 0.9

* clocks: 600 kHz, 20 ns non-overlap, 5 ns edges, 100 ohm source
vck1 ck1s 0 pulse(0 {vdd} {tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
vck2 ck2s 0 pulse(0 {vdd} {tclk/2+tgap/2} {tedge} {tedge} {tclk/2-tgap-tedge} {tclk})
rck1 ck1s ck1 100
rck2 ck2s ck2 100

* en low for two periods, then high
ven ens 0 pwl(0 0 {2*tclk} 0 {2*tclk+tedge} {vdd})
ren ens en 100

* ota switches static: cmfb held in phase 1, reset released
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrst rst 0 0

xb vdd vss en ck1 ck2 ib1 ib2 ib3 ib4 ib5 bias

* the ota as the load of each output; only its bias input matters here, so its outputs
* are held near vcm and its cmfb by bsrv through a resistor that no transient moves
.subckt otaload ib vdd vss vcm icm p1 p1b p2 p2b rst
vsense ib ibo 0
xo vdd vss icm icm outp outn vcm ibo p1 p1b p2 p2b rst ota
rop outp vcm 1meg
ron outn vcm 1meg
bsrv srv 0 v=0.7+100*((v(outp)+v(outn))/2-v(vcm))
rsrv srv xo.ctrl 1g
.ends
xl1 ib1 vdd vss vcm icm p1 p1b p2 p2b rst otaload
xl2 ib2 vdd vss vcm icm p1 p1b p2 p2b rst otaload
xl3 ib3 vdd vss vcm icm p1 p1b p2 p2b rst otaload
xl4 ib4 vdd vss vcm icm p1 p1b p2 p2b rst otaload
xl5 ib5 vdd vss vcm icm p1 p1b p2 p2b rst otaload
.end
