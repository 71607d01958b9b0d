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

RESULTS_TABLE

## Use

Two commands set up a fresh machine and run the project:

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, builds every netlist from source and runs the whole filter at the typical corner (gain, stop, hd3, wake, pd benches), printing its figures |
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
after a clk1 edge. In power-down the outputs are not driven.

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
| ota | xschem/ota.sch | folded cascode, NMOS input pair, switched-capacitor CMFB with a replica reference, preset while rst is high; ib = 4 uA, 52 uA in all |
| tg, tgv | xschem/tg.sch, tgv.sch | transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, L = 0.35 um |
| clkgen | xschem/clkgen.sch | early and late phases with complements, static when clk_en is low |
| bias | xschem/bias.sch | beta multiplier with a switched-capacitor resistor of MIM units, start-up, five 4 uA outputs |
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

The benches add two simulator options, both written in `benches/common.spice`: 10 Gohm from every
node to ground, so that the operating point exists with every switch open, and 10 fF on every
node, which the kit's standard-cell netlists lack and without which their flip-flops resolve
wrongly at the analog circuit's time steps.
