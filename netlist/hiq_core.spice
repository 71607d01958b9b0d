* hiq_core: the drawn core of the high-q biquad (int2, damped, with pcc; int3, notch): both
* amplifiers, their reset switches, the branch switches, the pcc branch and the common-centroid
* array of every hiq capacitor (hiq_caps).  Its ports are those of hiq and every inner net that
* carries an estimated load in hiq (netlist/hiq.spice) until the extracted netlist replaces it.
* The capacitors are the units alone (cu_*, netlist/capbanks.spice, from design/units.json).

* the capacitor array: each capacitor's top plate first, as the unit model has it; vss holds the
* dummy units of the array's ring and spare places, which have no other net
.subckt hiq_caps vg2p vg2n o2p o2n vg3p vg3n o3p o3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp
+ h5_bn h6_tp h6_tn h6_bp h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn
+ pcc2_fp pcc2_fn vss
* integrating capacitors, top plate on the virtual ground
xcf2p vg2p o2p cu_cf_int2
xcf2n vg2n o2n cu_cf_int2
xcf3p vg3p o3p cu_cf_int3
xcf3n vg3n o3n cu_cf_int3
* branch capacitors, top plate on the virtual-ground switches, bottom on the signal switches
xh1p h1_tp h1_bp cu_h1
xh1n h1_tn h1_bn cu_h1
xh5p h5_tp h5_bp cu_h5
xh5n h5_tn h5_bn cu_h5
xh6p h6_tp h6_bp cu_h6
xh6n h6_tn h6_bn cu_h6
xh2p h2_tp h2_bp cu_h2
xh2n h2_tn h2_bn cu_h2
* h3: top plate on int3's virtual ground, crossed
xh3p vg3n h3_bp cu_h3
xh3n vg3p h3_bn cu_h3
xh7p h7_tp h7_bp cu_h7
xh7n h7_tn h7_bn cu_h7
* pcc_int2: top plate on int2's output, far plate switched
xpcc2p o2p pcc2_fp cu_pcc_int2
xpcc2n o2n pcc2_fn cu_pcc_int2
.ends

.subckt hiq_core vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ vg2p vg2n o2p o2n vg3p vg3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn h6_tp h6_tn h6_bp
+ h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn pcc2_fp pcc2_fn
xcaps vg2p vg2n o2p o2n vg3p vg3n o3p o3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn
+ h6_tp h6_tn h6_bp h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn pcc2_fp
+ pcc2_fn vss hiq_caps
xota2 vdd vss vg2n vg2p o2p o2n vcm ib2 p1 p1b p2 p2b rst ota
xrs2p vg2p o2p rst rstb vdd vss tgv
xrs2n vg2n o2n rst rstb vdd vss tgv
xota3 vdd vss vg3n vg3p o3p o3n vcm ib3 p1 p1b p2 p2b rst ota
xrs3p vg3p o3p rst rstb vdd vss tgv
xrs3n vg3n o3n rst rstb vdd vss tgv

* h1: int1 into int2, delayed, non-inverting, compensated by pcc_int2
* 4.60 pF nominal; tg 7.5 / 22.5 um; R x C 3.92 ns at ss_cold
xh1 o1p o1n h1_bp h1_bn h1_tp h1_tn vg2p vg2n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_d wn=7.5 wp=22.5

* h5: int3 back into int2, delayed, inverting
* 5.11 pF nominal; tg 8 / 24 um; R x C 4.08 ns at ss_cold
xh5 o3p o3n h5_bp h5_bn h5_tp h5_tn vg2n vg2p vcm p2 p2b p2e p2eb p1 p1b p1e p1eb vdd vss br_d wn=8 wp=24

* h6: int2 damping, delayed, inverting
* 1.53 pF nominal; tg 2.5 / 7.5 um; R x C 4.25 ns at ss_cold
xh6 o2p o2n h6_bp h6_bn h6_tp h6_tn vg2n vg2p vcm p2 p2b p2e p2eb p1 p1b p1e p1eb vdd vss br_d wn=2.5 wp=7.5

* h2: int2 into int3, delay-free, non-inverting
* 3.68 pF nominal; tg 6 / 18 um; R x C 3.94 ns at ss_cold
xh2 o2p o2n h2_bp h2_bn h2_tp h2_tn vg3n vg3p vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_f wn=6 wp=18

* h3: int1 into int3, tracked in phase 1 and held, non-inverting
* 1.84 pF nominal; tg 2 / 4 um, narrow, tracked and held; R x C 8.85 ns at ss_cold
xh3 o1p o1n h3_bp h3_bn p1 p1b vdd vss br_h wn=2 wp=4

* h7: int1 into int3, delay-free, inverting
* 0.20 pF nominal; tg 2 / 6 um, narrow minimum; R x C 0.73 ns at ss_cold
xh7 o1p o1n h7_bp h7_bn h7_tp h7_tn vg3p vg3n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_f wn=2 wp=6

* pcc_int2: far plate on the int1 output in phase 2, on vcm in phase 1
* 5.73 pF nominal; tg 2 / 4 um, narrow, far plate not bottom-plate sampled; R x C 27.52 ns at ss_cold
xpcc2 o1p o1n pcc2_fp pcc2_fn vcm p2 p2b p1 p1b vdd vss br_p wn=2 wp=4
.ends
