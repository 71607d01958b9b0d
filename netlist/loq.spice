* low-q biquad: int4 (pcc) and int5 (damped, drives the outputs); phase ports as in sec1

.subckt loq vdd vss o3p o3n outp outn vcm ib4 ib5 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
xota4 vdd vss vg4n vg4p o4p o4n vcm ib4 p1 p1b p2 p2b rst ota
xcf4p vg4p o4p vss cb_cf_int4
xcf4n vg4n o4n vss cb_cf_int4
xrs4p vg4p o4p rst rstb vdd vss tgv
xrs4n vg4n o4n rst rstb vdd vss tgv
xota5 vdd vss vg5n vg5p outp outn vcm ib5 p1 p1b p2 p2b rst ota
xcf5p vg5p outp vss cb_cf_int5
xcf5n vg5n outn vss cb_cf_int5
xrs5p vg5p outp rst rstb vdd vss tgv
xrs5n vg5n outn rst rstb vdd vss tgv

* wiring, estimated; the outputs also run to the pins
cwv4p vg4p vss 40f
cwv4n vg4n vss 40f
cwo4p o4p vss 80f
cwo4n o4n vss 80f
cwv5p vg5p vss 40f
cwv5n vg5n vss 40f
cwo5p outp vss 150f
cwo5n outn vss 150f

* l1: int3 into int4, delayed, non-inverting, compensated by pcc_int4
* 2.66 pF nominal; tg 4.5 / 13.5 um; R x C 3.87 ns at ss_cold
xl1 o3p o3n l1_bp l1_bn l1_tp l1_tn vg4p vg4n vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_d wn=4.5 wp=13.5
xl1p l1_tp l1_bp vss cb_l1
xl1n l1_tn l1_bn vss cb_l1

* l5: int5 back into int4, delayed, inverting
* 1.84 pF nominal; tg 3 / 9 um; R x C 4.19 ns at ss_cold
xl5 outp outn l5_bp l5_bn l5_tp l5_tn vg4n vg4p vcm p2 p2b p2e p2eb p1 p1b p1e p1eb vdd vss br_d wn=3 wp=9
xl5p l5_tp l5_bp vss cb_l5
xl5n l5_tn l5_bn vss cb_l5

* l2: int4 into int5, delay-free, non-inverting
* 2.76 pF nominal; tg 4.5 / 13.5 um; R x C 4.02 ns at ss_cold
xl2 o4p o4n l2_bp l2_bn l2_tp l2_tn vg5n vg5p vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_f wn=4.5 wp=13.5
xl2p l2_tp l2_bp vss cb_l2
xl2n l2_tn l2_bn vss cb_l2

* l4: int5 damping, delayed, inverting
* 1.53 pF nominal; tg 2.5 / 7.5 um; R x C 4.25 ns at ss_cold
xl4 outp outn l4_bp l4_bn l4_tp l4_tn vg5n vg5p vcm p2 p2b p2e p2eb p1 p1b p1e p1eb vdd vss br_d wn=2.5 wp=7.5
xl4p l4_tp l4_bp vss cb_l4
xl4n l4_tn l4_bn vss cb_l4

* l3: int3 into int5, unswitched, non-inverting
xl3p vg5n o3p vss cb_l3
xl3n vg5p o3n vss cb_l3

* pcc_int4: far plate on the int3 output in phase 2, on vcm in phase 1
* 1.64 pF nominal; tg 2 / 4 um, narrow, far plate not bottom-plate sampled; R x C 7.86 ns at ss_cold
xpcc4 o3p o3n pcc4_fp pcc4_fn vcm p2 p2b p1 p1b vdd vss br_p wn=2 wp=4
xpcc4p o4p pcc4_fp vss cb_pcc_int4
xpcc4n o4n pcc4_fn vss cb_pcc_int4
.ends
