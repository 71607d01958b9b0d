* switch sets of the capacitor branches, both halves; s: sampling phase, t: transfer phase
* bottom plates (b) carry the signal and switch on the late phases, top plates (t) face
* the virtual ground and switch on the early ones, so the sample is taken when the top opens

.subckt br_d sp sn bp bn tp tn vgp vgn vcm ps psb pse pseb pt ptb pte pteb vdd vss
xsp sp bp ps psb vdd vss tg
xsn sn bn ps psb vdd vss tg
xrp bp vcm pt ptb vdd vss tg
xrn bn vcm pt ptb vdd vss tg
xtp tp vcm pse pseb vdd vss tgv
xtn tn vcm pse pseb vdd vss tgv
xvp tp vgp pte pteb vdd vss tgv
xvn tn vgn pte pteb vdd vss tgv
.ends

* delay-free: on the virtual ground in phase a, both plates on vcm in phase r
.subckt br_f sp sn bp bn tp tn vgp vgn vcm pa pab pae paeb pr prb pre preb vdd vss
xsp sp bp pa pab vdd vss tg
xsn sn bn pa pab vdd vss tg
xrp bp vcm pr prb vdd vss tg
xrn bn vcm pr prb vdd vss tg
xvp tp vgp pae paeb vdd vss tgv
xvn tn vgn pae paeb vdd vss tgv
xtp tp vcm pre preb vdd vss tgv
xtn tn vcm pre preb vdd vss tgv
.ends

* tracked and held: the bottom plate follows the source in phase a and floats in the other,
* the top plate stays on the virtual ground, so the branch passes the change between samples
.subckt br_h sp sn bp bn pa pab vdd vss
xsp sp bp pa pab vdd vss tg
xsn sn bn pa pab vdd vss tg
.ends

* pcc far plate: on the source in phase s, on vcm in phase t
.subckt br_p sp sn fp fn vcm ps psb pt ptb vdd vss
xsp sp fp ps psb vdd vss tg
xsn sn fn ps psb vdd vss tg
xrp fp vcm pt ptb vdd vss tg
xrn fn vcm pt ptb vdd vss tg
.ends
