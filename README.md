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

All figures come from the schematic (no block is drawn yet), measured by the benches named, in
the `signoff run` of `.ci/run` on a clean clone (benches at tt, ss_cold, ss_hot and ff_hot, mismatch
samples at tt) unless another run is named. Unmet rows stand in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | bench | met |
|---|---|---|---|---|---|---|---|
| gain at 5 kHz | -0.5 to 0.5 dB | 0.014 | -0.042 | -0.062 | 0.016 | gain | yes |
| gain at 30 kHz minus gain at 5 kHz | -0.5 to 0.5 dB | 0.187 | 0.623 | 0.428 | 0.135 | gain | no, ss_cold |
| the same, 5 mismatch samples at tt | -0.5 to 0.5 dB | 0.175 to 0.201 | | | | gain | yes |
| rejection at 72 kHz | at least 55 dB | 55.97 | | | | stop | yes |
| attenuation at 80 kHz (stretch) | at least 45 dB | 64.03 | | | | stop | yes |
| HD3, 10 kHz, 1 Vpp | at most -60 dBc | -66.5 | -60.5 | -68.1 | -72.5 | hd3 | yes, on the schematic |
| HD3 of the copy without PCC minus HD3 | at least 6 dB (stretch 10) | -3.8 | | | | pcc | no |
| active supply current | at most 550 uA | 258 | 240 | 359 | 262 | hd3 | yes |
| power-down supply current | at most 5 uA | | | | 1.22 | pd | yes |
| enable to ready | at most 60 us | 42.9 | 42.9 | 42.9 | 42.9 | wake | yes |
| output common mode at ready | 890 to 910 mV | 903.5 | 903.1 | 904.5 | 904.2 | wake | yes |
| the same, 5 mismatch samples at tt | 890 to 910 mV | 900.6 to 908.8 | | | | wake | yes |
| least differential phase margin | at least 60 deg | 89.2 | 89.2 | 89.3 | 89.3 | stb | yes |
| least common-mode phase margin | at least 60 deg | 90.7 | 90.6 | 90.6 | 90.7 | stb | yes |
| bias start-up | at most 20 us | 12.6 | 10.8 | 16.8 | 18.5 | startup | yes |
| bias start-up at ff, 85 C, 1.7 V (1) | at most 20 us | | | | 20.13 | startup | no |
| output noise 0.1 to 36 kHz, model (1) | at most 350 uVrms | 155.7 | | 161.2 | | model | yes |
| HD3, model (1) | at most -60 dBc | -73.2 | | -62.2 | | model | yes |
| model HD3 minus transistor HD3 (1) | at most 3 dB | 6.7 | | | | model, hd3 | no |
| sequencer bench failures, outputs unknown after reset (1) | 0, 0 | 0, 0 | | | | seq | yes |
| flow violations, slack slow, slack fast (1) | 0, at least 0, at least 0 ns | 0, 0.61, 0.145 | | | | flow | yes |

(1) From `signoff sim` runs of these benches with the project's configuration, before the
benches joined a whole `signoff run`. The flow's figures come from the routed sequencer, extracted
by the flow.

The datasheet is doc/datasheet.md. Studies outside sign-off (virtual-ground steps with and without PCC, the model's bias sweep, the
time-step tolerance) are in doc/studies.md, block benches at the crossings of the ranges in
doc/crossings.md, the design review in doc/design_review.rst and each design failure in
doc/failures.md.

The noise figure is an estimate: ngspice has no periodic noise analysis and its devices are
silent in transient, so the model adds kT/C of every switched branch to the OTA's input noise from
.noise, folded by each source's transfer to the output. HD3 with and without PCC at tt is -66.5 and
-70.3 dBc (pcc bench), so PCC as built costs 3.8 dB; doc/failures.md gives the cause.

## Use

Two commands set up a fresh machine and run the project:

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, builds every netlist from source and runs the whole filter at the typical corner (gain, stop, hd3, wake and pd benches at once, one ngspice process each, about 16 minutes on 5 cores), printing one table of figures against the specification's rows |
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
| tg, tgv | xschem/tg.sch, tgv.sch | transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um; tgv (virtual-ground side) W 3 and 6 um, 2.6 kohm at ss_cold |
| clkgen | xschem/clkgen.sch | early and late phases with complements, static when clk_en is low |
| bias | xschem/bias.sch | beta multiplier with a switched-capacitor resistor of MIM units and start-up; a reference branch of five W 1 / L 8 pfet units (0.2025 uA each at tt) and one output an OTA, each a count of the same units from design/currents.json (16, 3.24 uA at tt) |
| seq | rtl/seq.sv | wake-up sequencer, synthesised by Yosys to sky130_fd_sc_hd and written as SPICE |
| sec1, hiq, loq | netlist/*.spice | sections of switches, unit capacitors and one ota per integrator |
| blellipticfilter | netlist/blellipticfilter.spice | top cell |

The schematics of ota, clkgen and bias are typed out by the scripts beside them
(`xschem/*_sch.py`); tg and tgv are drawn by hand.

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
