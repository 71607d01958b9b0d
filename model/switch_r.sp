on resistance of the signal-side and virtual-ground-side switches at vcm, and one mim unit
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 {vdd}
vckb ckb 0 0

* 1 mv across each closed switch, both ends at 0.9 v
vlev lev 0 0.9
vsig a lev 0.001
vsigb b lev 0
xsig a b ck ckb vdd vss tg
vvg c lev 0.001
vvgb d lev 0
xvg c d ck ckb vdd vss tgv

* one capacitor unit at this corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
* the kit's model check stops a plain run at ss on the bias cell's long narrow pfets (negative pclm)
set ng_nomodcheck
op
let rtg = -0.001/i(vsig)
let rtgv = -0.001/i(vvg)
echo "r_tg_ohm = $&rtg"
echo "r_tgv_ohm = $&rtgv"
ac lin 1 1meg 1meg
let cunit = abs(imag(i(vunit)))/(2*pi*1e6)
echo "cunit_f = $&cunit"
.endc
.end
