# blellipticfilter

blellipticfilter is a hard macro for the baseband of a low-power receiver, placed between the mixer
and the ADC. It is a fifth-order, fully differential switched-capacitor elliptic low-pass filter on
SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C), clocked at 600 kHz with a 36 kHz passband. Passive
charge compensation (PCC) at the first integrator of each section supplies most of the charge that
the integrators' amplifiers would otherwise slew for, so the amplifiers can run at low current. The
macro has a power-down pin and a sequenced wake-up that ends in `ready`.

```
 clk1,clk2 --> clkgen --(p1 p1e p2 p2e and complements, gated by clk_en)--> every switch
 en -------> seq (clk1) --> bias_en, int_rst, clk_en, ready
 bias (switched-capacitor beta multiplier + start-up; bias_en, clk1/clk2) --> ib1..ib5
 inp/inn --> [sec1: int1 + PCC] --> [hiq: int2 + PCC, int3] --> [loq: int4 + PCC, int5] --> outp/outn
              first order             high-Q biquad              low-Q biquad
```

## Results

Every figure below is the product's own, from `signoff run` in `.ci/run` on a clean clone of commit
127ee57 with an empty HOME (8 cores; `.ci/run` exited 0 in 3334 s): signoff/blellipticfilter.toml
in 2767 s, verdict SIGNOFF OPEN, with every row met but the five rows of the divided mode, which is
not built (signoff/pending); signoff/hiq_core.toml in 491 s, verdict SIGNOFF PASS. Every
whole-filter bench simulates the drawn blocks extracted (capacitance only): the high-Q biquad's
core hiq_core and the OTA of int1, int4 and int5; the other blocks (switches, clkgen, bias,
sequencer) are schematics. The circuit is PCC in its far-plate form, branch switches sized per
branch, int1 at 36 bias units and int2 to int5 at 16, reltol 1e-3 for every bench; the hd3 bench
simulates the sequencer as XSPICE logic, every other bench as transistors. Each row is the worst
over the corners it is judged at; the corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot
(1.7 V, 85 C) and ff_hot (1.9 V, 85 C).

| row | limit | extracted (127ee57) | at | bench | met |
|---|---|---|---|---|---|
| HD3, 10 kHz, 1 Vpp | at most -60 dBc | -73.66, -67.76, -78.98, -79.40 | tt, ss_cold, ss_hot, ff_hot | hd3 | yes |
| PCC improvement (copy without PCC minus filter), whole circuit on transistors, read as the ADC samples | at least 6 dB (stretch 10) | 7.49 (-72.02 against -64.53 dBc) | tt | pcc | yes (stretch no) |
| passband gain at 5 kHz | -0.5 to 0.5 dB | -0.0709 to -0.0470 | every corner | gain | yes |
| gain at 30 kHz minus gain at 5 kHz | -0.5 to 0.5 dB | 0.166, 0.319, 0.198, 0.116 | tt, ss_cold, ss_hot, ff_hot | gain | yes |
| the same, five mismatch samples | -0.5 to 0.5 dB | 0.160 to 0.191 | tt | gain | yes |
| rejection at 72 kHz | at least 55 dB | 61.58 | tt | stop | yes |
| attenuation at 80 kHz (stretch) | at least 45 dB | 60.23 | tt | stop | yes |
| output noise 0.1 to 36 kHz, estimate | at most 350 uVrms | 162.5 | ss_hot | model | yes |
| HD3, model | at most -60 dBc | -74.62 (0.97 dB from the transistors' -73.66) | tt | model | yes |
| supply current, running | at most 550 uA | 295.0 | tt | hd3 | yes |
| supply current, power-down | at most 5 uA | 1.46 | ff_hot | pd | yes |
| enable to ready | at most 60 us | 42.93 | every corner | wake | yes |
| output common mode at ready | 890 to 910 mV | 902.1 to 904.8; 898.7 to 905.6 in five mismatch samples | every corner | wake | yes |
| output common mode at ready, 1 Vpp 10 kHz tone at the input from t = 0 (phases 316 and 136 degrees) | 890 to 910 mV | 902.1 to 905.2 | every corner | wake_tone | yes |
| output in power-down | 890 to 910 mV, within 10 mV | 899.96 to 899.98 mV common mode, 0 mV differential | every corner | pd | yes |
| bias start-up | at most 20 us | 15.11; 15.12 at ff, 1.7 V, -40 C | every corner | startup | yes |
| bias restart after the clocks stop 20 us / 1 ms with en high | at most 20 us | 8.47 / 9.32 | every corner | restart | yes |
| bias output error | at most 3% | 0.69; 0.53 at ff, 1.7 V | every corner | biasout | yes |
| least phase margin, differential and common mode | at least 60 deg | 88.1, 89.6 | every corner | stb | yes |
| branch switch R x C | at most 4.5 ns | 4.25 | ss_cold | tg | yes |
| h5's tg and tgv R x C | at most 38 ns | 16.68 | every corner | tg | yes |

The model reads the drawn core's extraction from the same run's cells netlist and takes its
capacitances in place of the estimated loads (model/extraction.py), and its block benches
simulate the extracted OTA; it stands 0.97 dB from the transistors at tt.

The wake_tone row reads the output common mode when ready rises with the tone's phase putting the
differential output near the positive (316 degrees, +214 to +219 mV) or negative (136 degrees,
-209 to -212 mV) end of what it reaches then; over the 30 reads that follow, the common mode moves
by at most 0.5 mV (the bench's vocm_range_mv).

In that run the stb bench's first operating point at ff_hot was reached by ngspice's transient
fallback, which signoff notes; the phase margins there (88.18 and 90.35 degrees) lie within
0.41 degrees of a run of the same deck with the OTA's schematic, whose operating point converges
(doc/failures.md, stb bench: no operating point at tt with the drawn OTA and int1 at 36 units).

The planted faults (an OTA tail at a quarter of its current, drawn again into the OTA's layout; a
bias start-up tied off; a sequencer that raises ready without its reset) were each caught by the
same run, and the layout fault (the capacitor array's mirror given the same half) by the run of
signoff/hiq_core.toml. Rows not yet built or met stand in `signoff/pending`.

The datasheet is doc/datasheet.md. Studies outside sign-off (the bias sweep, the hiq section deck,
the time-step tolerance and simulation speed) are in doc/studies.md, block benches at the
crossings of the ranges in doc/crossings.md, the design review in doc/design_review.rst and each
design failure in doc/failures.md.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the model adds kT/C of every switched branch to the OTA's input noise from
.noise, folded by each source's transfer to the output.

## Use

Two commands set up a fresh machine and run the project:

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, builds every netlist from source, draws the high-Q biquad's core and the OTA and extracts them (`signoff extract`), and runs the whole filter, with both extracted, at the typical corner (gain, stop, hd3, wake and pd benches at once, one ngspice process each, about 35 minutes, set by the hd3 bench, which took 31 minutes at tt in the signoff run on 127ee57 with the cores shared), printing one table of figures against the specification's rows |
| `make check` | installs the Python packages, builds every netlist and runs the tests (pytest) |
| `make layout` | draws the high-Q biquad's core in Magic into `build/layout/` (a few seconds), which `signoff run signoff/hiq_core.toml` judges |
| `make layoutpng` | writes the layout's views doc/hiq_core.png, doc/hiq_caps.png and doc/ota.png (layout/png.py, in a Python with the klayout module) |

`.ci/run` runs `make check` and `make layout` and then `signoff run` on each configuration in
`signoff/`, printing each one's wall time (on commit 127ee57: 2767 s for blellipticfilter and 491 s
for hiq_core, 56 minutes for the whole of `.ci/run`).

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice,
xschem, Yosys, Magic, Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. Everything not yet met or not yet built is listed, with its
reason, in `signoff/pending`, which CI prints. The project's own limits are those of the
specification, copied from the locked limits into `signoff/blellipticfilter.limits.toml`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.7 to 1.9 V) |
| inp, inn | input | differential input, common mode 0.9 V, 1 Vpp differential full scale |
| outp, outn | output | differential output, common mode at vcm, valid at the rising edge of clk1 |
| vcm | input | 0.9 V common-mode reference from the ADC; it drives only capacitors and switches |
| clk1, clk2 | input | non-overlapping two-phase clocks, 600 kHz, vdd swing |
| en | input | high: run; low: power-down, asynchronous |
| ready | output | high once the wake-up sequence has ended |

en must be held low while vdd ramps, and for at least two clk1 periods before it is raised. It is
an asynchronous input and is synchronised by two flip-flops; the benches raise it a quarter period
after a clk1 edge. In power-down the integrators' reset switches hold both outputs at vcm.

## Design

The design script (`design/design.py`) takes the elliptic prototype (0.08 dB ripple, 60 dB
stopband, 36 kHz, fs 600 kHz), splits it into a first-order section (pole 22.4 kHz, zero at z = -1),
a high-Q biquad (f0 39.9 kHz, Q 3.72, zeros at 75.2 kHz) and a low-Q biquad (f0 31.1 kHz, Q 0.95,
zeros at 110.0 kHz), solves the integrator coefficients for a phase-accurate switched-capacitor
realisation, scales every integrator to the output's peak over 0 to 300 kHz, sizes the
capacitors for kT/C noise and rounds them to integer counts of a 102 fF cap_mim_m3_1 unit. It
writes `design/units.json`, from which `netlist/mkbanks.py` writes the capacitor banks.

Every branch that takes the input samples it at the end of phase 1. The zero at z = -1 comes from
a delay-free and a delayed input branch of int1; the notch of the high-Q biquad uses a branch that
tracks int1's output in phase 1 and holds it in phase 2. int1, int3 and int5 change in phase 1,
and int5 holds in phase 2, when the ADC samples it.

| block | file | content |
|---|---|---|
| ota | xschem/ota.sch | folded cascode, NMOS input pair, switched-capacitor CMFB with a replica reference, preset while rst is high; about 13 times its ib in all |
| tg, tgv | xschem/tg.sch, tgv.sch | transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um; tg (signal side) W given per branch by its parameters wn and wp (default 2 / 4 um; bottom-plate-sampled branches 2 / 6 to 8 / 24 um, R x C at most 4.25 ns at ss_cold); tgv (virtual-ground side) W 3 and 6 um, 2.6 kohm at ss_cold |
| clkgen | xschem/clkgen.sch | early and late phases with complements, static when clk_en is low |
| bias | xschem/bias.sch | beta multiplier with a switched-capacitor resistor of MIM units and start-up; a reference branch of five W 1 / L 8 pfet units (0.2025 uA each at tt) and one output an OTA, each a count of the same units from design/currents.json (int1 36, 7.29 uA at tt; int2 to int5 16, 3.24 uA); its start-up senses the core current, so the cell starts again after a collapse with en high (the clocks stopped) |
| seq | rtl/seq.sv | wake-up sequencer, synthesised by Yosys to sky130_fd_sc_hd and written as SPICE |
| sec1, hiq, loq | netlist/*.spice | sections of switches, unit capacitors and one ota per integrator; hiq is its drawn core hiq_core (netlist/hiq_core.spice) with the core's estimated wiring and plate loads |
| hiq_core, hiq_caps | netlist/hiq_core.spice, layout/hiq_core.tcl | the high-Q biquad's core (both OTAs, reset, branch and PCC switches, the capacitor array hiq_caps), drawn by a Magic script |
| blellipticfilter | netlist/blellipticfilter.spice | top cell |

The schematics of ota, clkgen and bias are typed out by the scripts beside them
(`xschem/*_sch.py`); tg and tgv are drawn by hand. xschem writes no parameters on the .subckt
line of the cell it netlists as the top (top_is_subckt), so `make netlists` appends those of the
symbol's template (tg's wn and wp) with xschem/subckt_params.py.

## Layout

`make layout` runs `layout/hiq_core.tcl` in Magic (batch), which draws the high-Q biquad's core
from `design/units.json` and the netlists into `build/layout/` (never committed): the capacitor
array `hiq_caps`, the OTA alone (`ota`) and the core `hiq_core`. Its devices are the kit's Magic
generators (cap_mim_m3_1 7 x 7 um units, MOS with nf = 1 each in a tap ring of its own).

- hiq_caps: all 890 units of the biquad's nine capacitors in 30 x 30 places and a ring of
  dummies (32 x 32 units, 134 dummies on vss). Each capacitor fills the upper half in reading
  order; a place holds the p or the n half by the parity of its row, and its point mirror holds
  the other half, so both halves of every capacitor sit about the array's centre, interdigitated
  row by row. Every unit has the same two stubs to a metal-2 track under its row; each channel
  ends in a vss track that shields the next row (of the other half); metal-3 spines at the sides
  (p half left, n half right) join the tracks.
- hiq_core: each OTA's devices in rows of their own inside a p-tap guard ring, the switches in
  shared rows, the MIM units of the OTAs' common-mode feedback in a row, and the array under them.
  Every terminal leaves on a metal-2 stub to a metal-3 track in the channel beside its row, and each
  track runs to its net's metal-4 spine on the left, which carries the port label.
- ota (alone, and each OTA of the core): drawn in mirror image. The devices common to both halves
  take rows of their own; in the other rows each p-half device stands at its n twin's mirror place
  about the row's centre, the twin drawn flipped, and the six MIM units of the common-mode feedback
  likewise (CCP CAP CBP, then CBN CAN CCN flipped). Each channel's tracks lie in mirror image (the p
  halves, the common nets, the n halves reversed), the clocks apart from the analog common nets,
  with a vss shield track between the groups; the differential tracks run as far as the channel's
  longest, and each pair's spines lie side by side between vss shield spines. So every coupling
  between the halves has its mirror, and the common-mode feedback weighs both outputs alike
  (doc/failures.md, The drawn OTA's common-mode feedback reads the differential signal).
- The nets whose charge goes straight into an integrator (the virtual grounds, the branches' top
  plates and h3's held bottom plates) keep to the middle of every channel, apart from the driven
  nets, and their spines lie together between two vss shield spines. In a first layout, couplings
  from driven nets onto them (1.47 pF in all) took up to 13% from a branch and put the whole
  filter's flatness at 0.527 dB at ss_cold (doc/failures.md, The whole filter on the first
  extracted core); in the extraction of commit 9a76631, 0.41 pF was left and each capacitor
  extracted as its units plus 5.2 to 5.7% (not counted again on the present drawing, whose array
  is unchanged).

`signoff/hiq_core.toml` (kind analog) judges hiq_caps, ota and hiq_core. In its run by `.ci/run`
on a clean clone of commit 127ee57 (verdict SIGNOFF PASS, 491 s) every one has zero DRC errors in
the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS (Magic
extraction, Netgen): hiq_core is 576,021 um2 (hiq_caps 197,107 um2; ota alone 33,158 um2), with
21.1 pF of extracted wiring capacitance (hiq_caps 12.6 pF, ota alone 1.75 pF). Its one row, on the
extracted core alone (hiqcore bench: sec1 with the extracted OTA into hiq_core, 10 kHz, 1 Vpp),
holds int3's gain within -0.0253 to -0.0380 dB of the design's network over tt, ss_cold, ss_hot and
ff_hot (limit 0.5 dB). Its planted layout fault (tests/faults/mirror_same_half.patch, the array's
mirror given the same half) is caught by LVS. Every whole-filter bench of
signoff/blellipticfilter.toml simulates this core and the OTA extracted (their `[[cell]]` entries
with `layout` and `parasitics = "c"`): the Results table's figures.

![hiq_core](doc/hiq_core.png)

![ota](doc/ota.png)

## Bench conditions

Every whole-filter bench drives the inputs through 1 kohm per side, vcm through 500 ohm and the
clocks through 100 ohm with 5 ns edges and 20 ns non-overlap. Each output is loaded with 2 pF that
is reset to vcm while clk1 is high and connected through a transmission gate while clk2 is high,
as the ADC's sampling capacitor. The gain, stop and hd3 benches read the output once a period
40 ns before the rising edge of clk1 (30 ns before clk2 starts to fall), while int5 holds and no
switch moves; the pcc bench reads it as the ADC samples it, when the ADC's switch opens halfway
down clk2's falling edge (7.5 ns before the rising edge of clk1); the wake benches read the
common mode at the first clk2 end after ready rises. Spectra come from `benches/spectrum.py`, a
coherent FFT with no window. The wake_tone bench is the wake bench with the hd3 bench's 1 Vpp
10 kHz tone at the input from t = 0, as the mixer ahead keeps running while the filter wakes.

The benches add two simulator options, written in `benches/common.spice`: 10 Gohm from every
node to ground, so that the operating point exists with every switch open, and the KLU solver,
which takes the same time steps 1.25 times as fast. The kit's standard-cell netlists carry no
junction or wiring capacitance, without which the sequencer's flip-flops resolve wrongly at the
analog circuit's time steps; the sequencer's own netlist carries 10 fF on each of its nets and on
each internal node of its cells, and no other node of the filter has any added. The hd3 bench
simulates the same gate netlist as XSPICE logic instead
(build/seq/seq_logic.spice, written by rtl/gates2xspice.py, whose cell functions are tested
against the kit's Liberty), and
every bench runs at ngspice's default reltol 1e-3. With the logic, halving reltol moves HD3 at tt
by 0.21 dB; with the sequencer's transistors it moved HD3 by 0.86 dB even at 5e-4, and those
decks took 1.8 times as long to reach the same figure (doc/studies.md, Time-step tolerance). Every
other whole-filter bench keeps the sequencer's transistors, so that its cells run at every corner
and in the mismatch samples; the pcc bench too, so that its row is judged on the whole circuit on
transistors. The plain decks set `ng_nomodcheck`, as sign-off does, because the
kit's model check stops a run at ss on the bias cell's long narrow pfets.

The block benches and the model's decks bias each OTA from the bias cell: a transient of the bias
cell on the filter's clocks gives its output-mirror gate voltage, which then holds the bias cell's
output devices for the .op, .ac and .noise analyses.
