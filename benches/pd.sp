pd: enable low, clocks and a 10 kHz 1 Vpp tone running, 20 us; supply current from the transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include benches/dut.spice
.include build/seq/seq.spice
.include benches/common.spice

* enable held low: power-down
ven en 0 0

vsigp sigp 0 sin(0.9 0.25 10k)
vsign sign 0 sin(0.9 -0.25 10k)
rsigp sigp inp 1k
rsign sign inn 1k

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
save i(vdd) v(outp) v(outn)
tran 10n 20u 0 50n
meas tran iavg avg i(vdd) from=5u to=20u
let ipd_ua = -iavg*1e6
echo "ipd_ua = $&ipd_ua"

* outputs held at vcm by the reset switches
meas tran voutp avg v(outp) from=10u to=20u
meas tran voutn avg v(outn) from=10u to=20u
let vocm_pd_mv = (voutp + voutn)/2*1e3
let vod_pd_mv = (voutp - voutn)*1e3
echo "vocm_pd_mv = $&vocm_pd_mv"
echo "vod_pd_mv = $&vod_pd_mv"
.endc
.end
