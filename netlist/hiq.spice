* high-q biquad: int2 (damped, pcc) and int3 (notch); phase ports as in sec1
* the drawn core (netlist/hiq_core.spice) with the loads that stay estimated until its
* extracted netlist replaces them: the wiring, and each capacitor's plate parasitics (cw_*)

.subckt hiq vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
xcore vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ vg2p vg2n o2p o2n vg3p vg3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn h6_tp h6_tn h6_bp
+ h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn pcc2_fp pcc2_fn hiq_core

* wiring, estimated
cwv2p vg2p vss 40f
cwv2n vg2n vss 40f
cwo2p o2p vss 80f
cwo2n o2n vss 80f
cwv3p vg3p vss 40f
cwv3n vg3n vss 40f
cwo3p o3p vss 80f
cwo3n o3n vss 80f

* plate parasitics of each capacitor, estimated (top plate first, as in hiq_caps)
xcf2p vg2p o2p vss cw_cf_int2
xcf2n vg2n o2n vss cw_cf_int2
xcf3p vg3p o3p vss cw_cf_int3
xcf3n vg3n o3n vss cw_cf_int3
xh1p h1_tp h1_bp vss cw_h1
xh1n h1_tn h1_bn vss cw_h1
xh5p h5_tp h5_bp vss cw_h5
xh5n h5_tn h5_bn vss cw_h5
xh6p h6_tp h6_bp vss cw_h6
xh6n h6_tn h6_bn vss cw_h6
xh2p h2_tp h2_bp vss cw_h2
xh2n h2_tn h2_bn vss cw_h2
xh3p vg3n h3_bp vss cw_h3
xh3n vg3p h3_bn vss cw_h3
xh7p h7_tp h7_bp vss cw_h7
xh7n h7_tn h7_bn vss cw_h7
xpcc2p o2p pcc2_fp vss cw_pcc_int2
xpcc2n o2n pcc2_fn vss cw_pcc_int2
.ends
