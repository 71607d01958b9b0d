hiqcore: sec1 into the drawn high-q biquad core, 10 kHz 1 Vpp differential, int3's output over the source
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/xschem/ota.spice
.include build/xschem/tg.spice
.include build/xschem/tgv.spice
.include build/xschem/clkgen.spice
.include build/xschem/bias.spice
.include build/seq/seq.spice
.include netlist/capbanks.spice
.include netlist/branches.spice
.include netlist/sec1.spice
.include netlist/hiq_core.spice
.include benches/common.spice

* the top cell's control, sec1 and the high-q biquad's core alone, in the top cell's place so that
* the surroundings of common.spice drive it, as in benches/hiqsection.sp; the core carries no
* estimated load (its extracted netlist has its own), int3's output is o3, loq's input branches
* load it and int4's and int5's virtual grounds sit at vcm, as their amplifiers hold them
.subckt blellipticfilter vdd vss inp inn outp outn vcm clk1 clk2 en ready
xseq clk1 en bias_en int_rst clk_en ready vdd vss seq
xrstb int_rst vss vss vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xclk vdd vss clk1 clk2 clk_en p1 p1b p1e p1eb p2 p2b p2e p2eb clkgen
xbias vdd vss bias_en clk1 clk2 ib1 ib2 ib3 ib4 ib5 bias
xs1 vdd vss inp inn o1p o1n vcm ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int_rstb sec1
xcore vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb int_rst int_rstb
+ vg2p vg2n o2p o2n vg3p vg3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn h6_tp h6_tn h6_bp
+ h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn pcc2_fp pcc2_fn hiq_core
* the ib diodes of int4's and int5's amplifiers
xib4 ib4 ib4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib5 ib5 ib5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loq's readers of int3: l1 into int4, l3 into int5
xl1 o3p o3n l1_bp l1_bn l1_tp l1_tn vcm vcm vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_d
xl1p l1_tp l1_bp vss cb_l1
xl1n l1_tn l1_bn vss cb_l1
xl3p vcm o3p vss cb_l3
xl3n vcm o3n vss cb_l3

* pcc_int4's far plate on int3's output in phase 2; its other plate on int4's output,
* which sits at vcm here
xpcc4 o3p o3n pcc4_fp pcc4_fn vcm p2 p2b p1 p1b vdd vss br_p
xpcc4p vcm pcc4_fp vss cb_pcc_int4
xpcc4n vcm pcc4_fn vss cb_pcc_int4

cwp1 p1 vss 200f
cwp1b p1b vss 200f
cwp2 p2 vss 200f
cwp2b p2b vss 200f
cwp1e p1e vss 150f
cwp1eb p1eb vss 150f
cwp2e p2e vss 150f
cwp2eb p2eb vss 150f
.ends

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
save v(xdut.o3p) v(xdut.o3n) v(sigp) v(sign)
tran 10n 303u 0 20n
wrdata o3.txt v(xdut.o3p,xdut.o3n) v(sigp,sign)
.endc
.end
