wake: enable low for two periods, then high with the clocks running and no signal; enable pulsed low in ready
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
.include build/seq/seq.spice
.include benches/common.spice

* enable low for two clk1 periods, high, then pulsed low for two periods once ready
ven en 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+tedge} {vdd} {36.25*tclk} {vdd} {36.25*tclk+tedge} 0 {38.25*tclk} 0 {38.25*tclk+tedge} {vdd})

rsigp inp vcmsrc 1k
rsign inn vcmsrc 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(en) v(ready) v(outp) v(outn)
tran 10n 116u 0 50n
wrdata out.txt v(en) v(ready) v(outp) v(outn)
.endc
.end
