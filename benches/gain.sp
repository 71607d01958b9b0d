gain: whole filter, 5 and 30 kHz tones of 100 mVpp differential each, 200 us window after 210 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
.include build/seq/seq.spice
.include benches/common.spice

* enable low for two clk1 periods; it rises a quarter period after a clk1 edge
ven en 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+tedge} {vdd})

* both tones at once, each 50 mV peak differential
vsigp sigp 0 sin(0.9 0.025 5k)
vsig2p sigp2 sigp sin(0 0.025 30k)
vsign sign 0 sin(0.9 -0.025 5k)
vsig2n sign2 sign sin(0 -0.025 30k)
rsigp sigp2 inp 1k
rsign sign2 inn 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(outp) v(outn) v(sigp2) v(sign2) v(xdut.int_rst) v(ready)
tran 10n 444u 0 50n
wrdata out.txt v(outp,outn) v(sigp2,sign2)
* the integrators' reset must stay released from the end of wake-up (about 47 us) to the end
meas tran rst_max max v(xdut.int_rst) from=100u to=444u
meas tran ready_min min v(ready) from=100u to=444u
echo "int_rst_after_wake_v = $&rst_max"
echo "ready_after_wake_v = $&ready_min"
.endc
.end
