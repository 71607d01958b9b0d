* first-order section: int1 with its input, damping and pcc branches
* phase ports: p1 p1b p1e p1eb p2 p2b p2e p2eb; a branch's sign is set by its wiring
* (a delayed branch straight, a delay-free or unswitched one cross-coupled, is non-inverting)

.subckt sec1 vdd vss inp inn o1p o1n vcm ib p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb
xota vdd vss vgn vgp o1p o1n vcm ib p1 p1b p2 p2b rst ota
xcfp vgp o1p vss cb_cf_int1
xcfn vgn o1n vss cb_cf_int1
xrsp vgp o1p rst rstb vdd vss tgv
xrsn vgn o1n rst rstb vdd vss tgv

* wiring, estimated
cwvp vgp vss 40f
cwvn vgn vss 40f
cwop o1p vss 80f
cwon o1n vss 80f

* s1a: delay-free input, non-inverting
* 0.92 pF nominal; tg 2 / 6 um, narrow minimum; R x C 3.26 ns at ss_cold
xs1a inp inn s1a_bp s1a_bn s1a_tp s1a_tn vgn vgp vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_f wn=2 wp=6
xs1ap s1a_tp s1a_bp vss cb_s1a
xs1an s1a_tn s1a_bn vss cb_s1a

* s1b: delayed input, non-inverting, compensated by pcc_int1
* 1.12 pF nominal; tg 2 / 6 um, narrow minimum; R x C 3.99 ns at ss_cold
xs1b inp inn s1b_bp s1b_bn s1b_tp s1b_tn vgp vgn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss br_d wn=2 wp=6
xs1bp s1b_tp s1b_bp vss cb_s1b
xs1bn s1b_tn s1b_bn vss cb_s1b

* s1d: damping, delayed, inverting
* 2.04 pF nominal; tg 3.5 / 10.5 um; R x C 3.92 ns at ss_cold
xs1d o1p o1n s1d_bp s1d_bn s1d_tp s1d_tn vgn vgp vcm p2 p2b p2e p2eb p1 p1b p1e p1eb vdd vss br_d wn=3.5 wp=10.5
xs1dp s1d_tp s1d_bp vss cb_s1d
xs1dn s1d_tn s1d_bn vss cb_s1d

* pcc_int1: far plate on the crossed input in phase 1, on vcm in phase 2
* 2.25 pF nominal; tg 2 / 4 um, narrow, far plate not bottom-plate sampled; R x C 10.81 ns at ss_cold
xpcc1 inn inp pcc1_fp pcc1_fn vcm p1 p1b p2 p2b vdd vss br_p wn=2 wp=4
xpcc1p o1p pcc1_fp vss cb_pcc_int1
xpcc1n o1n pcc1_fn vss cb_pcc_int1
.ends
