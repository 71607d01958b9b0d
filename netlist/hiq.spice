* high-q biquad: int2 (damped, pcc) and int3 (notch); phase ports as in sec1
* the drawn core (netlist/hiq_core.spice, layout/hiq_core.tcl).  Its wiring and each capacitor's
* plate parasitics come from its extracted netlist, which signoff simulates in place of the
* schematic (signoff/blellipticfilter.toml, [[cell]] hiq_core); the schematic core alone has none.

.subckt hiq vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
xcore vdd vss o1p o1n o3p o3n vcm ib2 ib3 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
+ vg2p vg2n o2p o2n vg3p vg3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn h6_tp h6_tn h6_bp
+ h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn pcc2_fp pcc2_fn hiq_core
.ends
