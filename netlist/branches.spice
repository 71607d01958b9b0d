* switch sets of the capacitor branches, both halves; s: sampling phase, t: transfer phase
* bottom plates (b) carry the signal and switch on the late phases, top plates (t) face
* the virtual ground and switch on the early ones, so the sample is taken when the top opens
* wn, wp: nfet and pfet widths (um) of the branch's signal-side switches (tg), given by each
* instance for its capacitor; the defaults are the tg cell's narrow minimum. The virtual-ground
* switches (tgv) are one size for all branches.
* Sizing (sections' instance comments): bottom-plate-sampled branches (br_d, br_f) take the nfet
* width on a 0.5 um grid whose R x C with the nominal capacitor is nearest 3.5 ns, pfet three
* times the nfet for the flattest resistance over the signal, 2 / 6 um at least; R is the tg's
* highest on-resistance over 0.65 to 1.15 V at ss_cold (1.7 V, -40 C). The R x C in the
* comments is the tg bench's at ss_cold, with that corner's capacitor (14% above nominal); for
* the 2 / 4 um branches, the same capacitor times that cell's 4.20 kohm highest resistance there.
* The tracked-and-held branch (br_h) and the PCC far plates (br_p) are not bottom-plate sampled
* (their switches open with no early phase before them, so their signal-dependent charge
* injection reaches the integrator) and keep the narrow 2 / 4 um until they get early and late
* phases.

.subckt br_d sp sn bp bn tp tn vgp vgn vcm ps psb pse pseb pt ptb pte pteb vdd vss wn=2 wp=4
xsp sp bp ps psb vdd vss tg wn={wn} wp={wp}
xsn sn bn ps psb vdd vss tg wn={wn} wp={wp}
xrp bp vcm pt ptb vdd vss tg wn={wn} wp={wp}
xrn bn vcm pt ptb vdd vss tg wn={wn} wp={wp}
xtp tp vcm pse pseb vdd vss tgv
xtn tn vcm pse pseb vdd vss tgv
xvp tp vgp pte pteb vdd vss tgv
xvn tn vgn pte pteb vdd vss tgv
.ends

* delay-free: on the virtual ground in phase a, both plates on vcm in phase r
.subckt br_f sp sn bp bn tp tn vgp vgn vcm pa pab pae paeb pr prb pre preb vdd vss wn=2 wp=4
xsp sp bp pa pab vdd vss tg wn={wn} wp={wp}
xsn sn bn pa pab vdd vss tg wn={wn} wp={wp}
xrp bp vcm pr prb vdd vss tg wn={wn} wp={wp}
xrn bn vcm pr prb vdd vss tg wn={wn} wp={wp}
xvp tp vgp pae paeb vdd vss tgv
xvn tn vgn pae paeb vdd vss tgv
xtp tp vcm pre preb vdd vss tgv
xtn tn vcm pre preb vdd vss tgv
.ends

* tracked and held: the bottom plate follows the source in phase a and floats in the other,
* the top plate stays on the virtual ground, so the branch passes the change between samples
.subckt br_h sp sn bp bn pa pab vdd vss wn=2 wp=4
xsp sp bp pa pab vdd vss tg wn={wn} wp={wp}
xsn sn bn pa pab vdd vss tg wn={wn} wp={wp}
.ends

* pcc far plate: on the source in phase s, on vcm in phase t
.subckt br_p sp sn fp fn vcm ps psb pt ptb vdd vss wn=2 wp=4
xsp sp fp ps psb vdd vss tg wn={wn} wp={wp}
xsn sn fn ps psb vdd vss tg wn={wn} wp={wp}
xrp fp vcm pt ptb vdd vss tg wn={wn} wp={wp}
xrn fn vcm pt ptb vdd vss tg wn={wn} wp={wp}
.ends
