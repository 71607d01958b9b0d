wake_tone: enable low for two periods, then high, with a 1 Vpp 10 kHz tone at the input from t = 0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
.include build/seq/seq.spice
.include benches/common.spice

* enable low for two clk1 periods; it rises a quarter period after a clk1 edge
ven en 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+tedge} {vdd})

* the mixer ahead keeps running while the filter wakes: the tone runs from t = 0, its phase
* (degrees) chosen by the rows so that the differential output is near one or the other peak of
* what it can reach when ready rises, eight periods after the integrators' release (316: about
* +220 mV, 136: about -210 mV at every corner; the output's swing is still growing then)
.param ftone=10k ampl=0.25 phase=316
vsigp sigp 0 sin(0.9 {ampl} {ftone} 0 0 {phase})
vsign sign 0 sin(0.9 {-ampl} {ftone} 0 0 {phase})
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(en) v(ready) v(outp) v(outn)
* ready rises near 47 us; 30 clock periods after it
tran 10n 100u 0 50n
wrdata out.txt v(en) v(ready) v(outp) v(outn)
.endc
.end
