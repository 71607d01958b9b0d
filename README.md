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

All figures come from the schematic (no block is drawn yet). The table holds the whole-filter runs
made on the committed circuit (PCC in its far-plate form, each OTA at 16 bias units, KLU, reltol
1e-3) in plain ngspice with the kit's corner sections, outside signoff; every row at every corner
is measured again by the `signoff run` of `.ci/run`, whose table CI prints. Unmet rows stand in
`signoff/pending`.

| row | limit | figure | corner | run | met |
|---|---|---|---|---|---|
| HD3, 10 kHz, 1 Vpp | at most -60 dBc | -63.3 | ss_cold | hd3 deck, 16 units | yes |
| HD3, 10 kHz, 1 Vpp | at most -60 dBc | -70.6 | ss_hot | hd3 deck, 16 units | yes |
| HD3, 10 kHz, 1 Vpp | at most -60 dBc | -74.3, -77.9 | tt, ff_hot | hd3 deck, 20 units | yes |
| gain at 30 kHz minus gain at 5 kHz | -0.5 to 0.5 dB | 0.533 | ss_cold | gain deck, 16 units | no |
| gain at 30 kHz minus gain at 5 kHz | -0.5 to 0.5 dB | 0.349 | ss_cold | gain deck, 20 units | yes |
| output noise 0.1 to 36 kHz, model | at most 350 uVrms | 156.1 | tt | model bench (signoff sim), 16 units | yes |
| HD3, model | at most -60 dBc | -67.4 | tt | model bench (signoff sim), 16 units | yes |
| bias output error | at most 3% | 0.35 | tt | biasout bench (signoff sim), 20 units | yes |
| bias start-up | at most 20 us | 9.3 to 11.4 | every corner and crossing | startup bench, 20 units | yes |
| least phase margin, differential and common mode | at least 60 deg | 87.6, 89.3 | tt, ss_cold | stb bench (signoff sim), 20 units | yes |

With PCC in its switched form (since taken out of the product) and int1 to int5 at 26, 12, 18, 11
and 16 units, HD3 at tt was -71.9 dBc with PCC and -58.7 dBc without (13.2 dB), and -53.7 dBc at
ss_cold; doc/failures.md and doc/studies.md give the runs. With the far-plate form PCC cost 3.8 dB
at tt on the earlier bias cell (-66.5 against -70.3 dBc, pcc bench).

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
| `make typical` | installs the Python packages, builds every netlist from source and runs the whole filter at the typical corner (gain, stop, hd3, wake and pd benches at once, one ngspice process each, about 30 minutes on 5 cores, set by the hd3 bench at reltol 5e-4), printing one table of figures against the specification's rows |
| `make check` | installs the Python packages, builds every netlist and runs the tests (pytest) |

`.ci/run` runs `make check` and then `signoff run` on each configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice,
xschem, Yosys and the SKY130 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict,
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
stopband, 36 kHz, fs 600 kHz), splits it into a first-order section (pole 191 kHz, zero at z = -1),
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
| bias | xschem/bias.sch | beta multiplier with a switched-capacitor resistor of MIM units and start-up; a reference branch of five W 1 / L 8 pfet units (0.2025 uA each at tt) and one output an OTA, each a count of the same units from design/currents.json (16, 3.24 uA at tt) |
| seq | rtl/seq.sv | wake-up sequencer, synthesised by Yosys to sky130_fd_sc_hd and written as SPICE |
| sec1, hiq, loq | netlist/*.spice | sections of switches, unit capacitors and one ota per integrator |
| blellipticfilter | netlist/blellipticfilter.spice | top cell |

The schematics of ota, clkgen and bias are typed out by the scripts beside them
(`xschem/*_sch.py`); tg and tgv are drawn by hand. xschem writes no parameters on the .subckt
line of the cell it netlists as the top (top_is_subckt), so `make netlists` appends those of the
symbol's template (tg's wn and wp) with xschem/subckt_params.py.

## Bench conditions

Every whole-filter bench drives the inputs through 1 kohm per side, vcm through 500 ohm and the
clocks through 100 ohm with 5 ns edges and 20 ns non-overlap. Each output is loaded with 2 pF that
is reset to vcm while clk1 is high and connected through a transmission gate while clk2 is high,
as the ADC's sampling capacitor. The output is sampled once a period at the rising edge of clk1.
Spectra come from `benches/spectrum.py`, a coherent FFT with no window.

The benches add three simulator options, written in `benches/common.spice`: 10 Gohm from every
node to ground, so that the operating point exists with every switch open, 10 fF on every
node, which the kit's standard-cell netlists lack and without which their flip-flops resolve
wrongly at the analog circuit's time steps, and the KLU solver, which takes the same time steps
1.25 times as fast. The benches run at ngspice's default reltol of 1e-3. Halving it moves HD3 by
0.62 dB at tt, and halving 5e-4 moves it by 0.18 dB (doc/studies.md), so the hd3 figures are
converged to 0.5 dB only at 5e-4; signoff/pending lists this.

The block benches and the model's decks bias each OTA from the bias cell: a transient of the bias
cell on the filter's clocks gives its output-mirror gate voltage, which then holds the bias cell's
output devices for the .op, .ac and .noise analyses.
