stop: whole filter, 72 and 80 kHz tones of 0.5 Vpp differential each, 75-sample window after 300 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
.include build/seq/seq.spice
.include benches/common.spice

* enable low for two clk1 periods; it rises a quarter period after a clk1 edge
ven en 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+tedge} {vdd})

vsigp sigp 0 sin(0.9 0.125 72k)
vsig2p sigp2 sigp sin(0 0.125 80k)
vsign sign 0 sin(0.9 -0.125 72k)
vsig2n sign2 sign sin(0 -0.125 80k)
rsigp sigp2 inp 1k
rsign sign2 inn 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(outp) v(outn) v(sigp2) v(sign2)
tran 10n 459u 0 50n
wrdata out.txt v(outp,outn) v(sigp2,sign2)
.endc
.end
