hd3: whole filter, 10 kHz 1 Vpp differential tone, coherent 200 us window after 300 us
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
* the sequencer as XSPICE logic of its gate netlist (rtl/gates2xspice.py): with its transistors
* halving reltol moved HD3 by 0.86 dB, with the logic by 0.21 (doc/studies.md, Time-step tolerance)
.include build/seq/seq_logic.spice
.include benches/common.spice

* enable low for two clk1 periods; it rises a quarter period after a clk1 edge
ven en 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+tedge} {vdd})

.param ftone=10k ampl=0.25
vsigp sigp 0 sin(0.9 {ampl} {ftone})
vsign sign 0 sin(0.9 {-ampl} {ftone})
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save v(outp) v(outn) i(vdd)
tran 10n 534u 0 50n
meas tran iavg avg i(vdd) from=335u to=533u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
wrdata out.txt v(outp,outn)
.endc
.end
