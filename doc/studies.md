# Studies outside sign-off

These runs are too long or too specific for CI. Each names its command; all are on the schematic
at tt unless stated.

## Virtual-ground steps with and without PCC

`make pccsteps` runs the whole filter with the hd3 stimulus (10 kHz, 1 Vpp differential) twice,
with and without the PCC branches, and probes the differential virtual ground of int1 to int4. It
is a whole-filter run with probes, not a bench of one section. For each phase it gives the largest
step within 100 ns of the phase's start and the largest residue at the phase's end, over the last
two signal cycles of 300 us.

| integrator | phase | step with PCC (mV) | step without (mV) | residue with PCC (mV) | residue without (mV) |
|---|---|---|---|---|---|
| int1 | 1 | 152.8 | 89.6 | 0.867 | 0.339 |
| int1 | 2 | 204.3 | 295.3 | 0.504 | 0.095 |
| int2 | 1 | 115.2 | 116.2 | 0.295 | 0.244 |
| int2 | 2 | 64.0 | 183.2 | 0.437 | 0.049 |
| int3 | 1 | 39.0 | 110.9 | 0.387 | 0.275 |
| int3 | 2 | 225.6 | 166.9 | 0.096 | 0.074 |
| int4 | 1 | 102.9 | 38.7 | 0.079 | 0.072 |
| int4 | 2 | 104.9 | 171.7 | 0.064 | 0.067 |

PCC lowers the step in the phase it compensates (int1 and int4 in phase 2 by 30% and 39%, int2 in
phase 2 by 65%), but its return step raises the other phase (int1 and int4 in phase 1), and the
far plates add steps to the stages that drive them (int3 in phase 2, int1 in phase 1). The residues
at the phase ends, which the next stage samples, are larger with PCC at int1 and int2, which is
why HD3 is worse with PCC (-66.5 against -70.3 dBc, pcc bench). Every residue with PCC is above
the plan's 0.1 mV target except int4's.

## HD3 against the amplifier current

The transistor sweep, `make biassweep` (both builds at 2, 4 and 6 uA per OTA at tt, and at 4 uA at
ss_cold), has not been run. The model's sweep at tt scales the measured OTA transfer curve and gm
with the bias, as weak inversion does:

| bias, times the 16 uA tail | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) |
|---|---|---|---|
| 0.25 | -26.8 | -25.8 | 1.0 |
| 0.375 | -38.6 | -40.7 | -2.1 |
| 0.5 | -47.7 | -50.3 | -2.7 |
| 0.75 | -61.7 | -65.2 | -3.5 |
| 1.0 | -73.2 | -78.2 | -5.0 |

No current opens the 6 dB window of the pcc_improvement row with this topology.

## HD3 against the amplifier currents

`make biassweep` runs benches/biassweep.py: the hd3 bench's stimulus (10 kHz, 1 Vpp differential,
534 us) on the filter and on its copy without the PCC branches, both with the same bias cell, on
the schematic in plain ngspice, at the sign-off corners tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.7 V,
-40 C), ss_hot (ss, 1.7 V, 85 C) and ff_hot (ff, 1.9 V, 85 C). Resistors and capacitors are high at
ss and low at ff, composed from the kit's combined library as its own corner sections are. Each
set of unit counts is given on top of design/currents.json (`make biassweep SETS="--set
int2=18,int4=18 --set int2=16,int4=16"`, or `--sets FILE.json`); for each set the script types
out the bias cell with xschem/bias_sch.py and xschem in its own run folder under build/biassweep,
and runs at most two ngspice processes at once. It prints a row per set and corner: the unit
counts, the nominal current of each OTA (units x 0.2025 uA, the reference unit at tt from the
biasout bench, not the row's corner), HD3 with and without PCC, the PCC gain (without minus with)
and the supply current of both builds, and appends it to build/biassweep/table.md; a failed run is
a row too, and the script then exits 1.

The sweep was run on the switched form of PCC (commit "PCC in its switched form with one current
an OTA", since taken out of the product), at tt and ss_cold, reltol 1e-3, with int1 to int5 at
the unit counts given:

| units int1..int5 | corner | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) | idd with PCC (uA) |
|---|---|---|---|---|---|
| 26 12 18 11 16 | tt | -71.88 | -58.66 | 13.22 | 246.2 |
| 26 14 18 11 16 | tt | -70.84 | -63.51 | 7.33 | 252.0 |
| 26 12 18 11 16 | ss_cold | -53.73 | -52.20 | 1.53 | 220.0 |
| 26 14 18 11 16 | ss_cold | -54.87 | -55.60 | -0.74 | 225.1 |
| 26 12 22 16 20 | ss_cold | -53.94 | -53.57 | 0.37 | 253.2 |
| 26 12 22 20 24 | ss_cold | -54.22 | -53.03 | 1.19 | 273.6 |

Further whole-filter runs of the same form, by the same deck outside the script (schematic, reltol
1e-3): int2 at 18 units, tt, -73.96 dBc with PCC and -70.75 without (3.2 dB); ss_cold, -54.54 with
and -58.20 without; int2 at 22 units at ss_cold, -53.91; int1 at 34 units at ss_cold, -54.57. PCC
in the switched form pays at tt once int2 runs below about 14 units and int1 carries the charge
that PCC2 takes from it, and costs 2 to 4 dB at ss_cold at every current tried (doc/failures.md).
The far-plate form that the product keeps has not been swept; its five outputs stay at 20 units.

## hiq section deck

`make hiqsection` runs sec1 and the high-Q biquad alone, with loq's input branches as int3's load,
on the hd3 stimulus for 260 us with and without PCC. It was run once, on the switched form with the
earlier bias cell and tgv at uniform bias (3.58 uA an OTA), at tt:

| integrator | phase | step with PCC (mV) | step without (mV) | residue with PCC (mV) | residue without (mV) |
|---|---|---|---|---|---|
| int1 | 1 | 158.74 | 90.81 | 2.360 | 0.345 |
| int1 | 2 | 263.47 | 294.15 | 0.188 | 0.094 |
| int2 | 1 | 177.93 | 119.31 | 0.367 | 0.255 |
| int2 | 2 | 103.06 | 188.33 | 0.269 | 0.053 |
| int3 | 1 | 41.33 | 116.33 | 0.690 | 0.294 |
| int3 | 2 | 172.75 | 174.96 | 0.069 | 0.071 |

The phase-2 capacitor halves int2's step in phase 2, but the phase-1 capacitor raises the step in
phase 1, every residue grows with the capacitors on the outputs, and int1's phase-1 residue grows
sevenfold with PCC2's charge. It has not been run on the product's far-plate form.

## HD3 at ss_cold: where it arises

Whole-filter hd3 deck (benches/hd3.sp rewritten by benches/hd3deck.py) at ss_cold: the kit's ss
section with resistors and capacitors high, 1.7 V, -40 C, reltol 1e-3, PCC in the far-plate form,
schematic, plain ngspice outside sign-off, one process each. The filter's HD3 is measured on the
output by benches/tones.py, as the hd3 bench does. int1's HD3 comes from its differential output
sampled 30 ns before the end of phase 2 over the same 200 us window, an analysis outside the
project's benches (not committed). "Ideal" means the bias cell replaced by a current source for
each OTA, switched on by the enable.

| run | OTA currents | change | int1 HD3 (dBc) | filter HD3 (dBc) |
|---|---|---|---|---|
| fD | bias cell, 16 units each | none (the product) | -58.5 | -63.3 |
| fE | int1 at 20 units, others 16 | none | -68.2 | -59.2 |
| fA | int1 at 24 units, others 16 | none | -77.8 | -57.2 |
| fB | int1 24, int2 and int3 20, others 16 | none | -79.0 | -56.1 |
| fC | int1 24, int4 and int5 20, others 16 | none | -74.4 | -56.8 |
| iA | ideal, 2.95 uA each | none | -58.0 | -66.6 |
| iB | ideal, 4.4 uA each | none | -76.8 | -56.1 |
| jA | ideal, 4.4 uA each | tg nfet and pfet 8 um, tgv nfet 12 um and pfet 12 um | -78.0 | -66.4 |
| kA | ideal, 4.4 uA each | tg nfet and pfet 8 um | -73.5 | -65.9 |
| kB | ideal, 4.4 uA each | tgv nfet and pfet 12 um | -80.3 | -56.0 |
| kC | ideal, 4.4 uA each | the OTA's CMFB switches 1.68 um | -79.1 | -56.7 |
| jB | ideal, 4.4 uA each | vcm source 1 ohm in place of 500 ohm | -72.7 | -56.0 |
| jC | ideal, 4.4 uA each | vdd 1.8 V | -73.5 | -87.6 |

At ss_cold int1 distorts at 16 units, and its distortion partly cancels one that arises after
it; with int1 clean the filter reads -56 to -57 dBc whatever the other currents. That second
distortion is the branch switches' (tg): widening them gains about 10 dB, widening any other
switch nothing, and 0.1 V more supply removes it (-87.6 dBc).

## Branch switches resized

The same whole-filter hd3 deck, and the gain deck, with the branch switch (tg) typed out at other
widths (L 0.35 um kept) and the bias cell typed out at other unit counts, PCC in the far-plate
form, schematic, plain ngspice outside sign-off, one process each, reltol 1e-3 and maximum step
50 ns unless the row says otherwise. Runs a to g ran with the sequencer before its repair (released set only at count 15), the later runs with the repaired one. These runs are studies: the product then kept tg at W 2 / 4 um (its switches are now sized per
branch, next section) and 16 units (doc/failures.md, HD3 at tt not settled by the bench's tolerance).

The tg's on-resistance at ss_cold (1.7 V, -40 C), 10 mV across it, plain ngspice .op:

| tg nfet / pfet W (um) | 0.6 V | 0.8 V | 0.9 V | 1.0 V | 1.1 V | 1.3 V | gate area (um2) |
|---|---|---|---|---|---|---|---|
| 2 / 4 (product) | 1422 | 2769 | 3924 | 3831 | 2806 | 1812 | 2.1 |
| 3 / 9 | 914 | 1677 | 1969 | 1648 | 1183 | 765 | 4.2 |
| 4 / 12 | 662 | 1202 | 1429 | 1225 | 884 | 572 | 5.6 |
| 6 / 12 | 423 | 807 | 1153 | 1190 | 883 | 572 | 6.3 |
| 8 / 8 | 314 | 632 | 1139 | 1675 | 1329 | 862 | 5.6 |
| 4 / 16 | 661 | 1138 | 1182 | 926 | 661 | 428 | 7.0 |

Its two devices both work near threshold at mid-supply, so the resistance peaks near 0.9 V; a
pfet three times the nfet gives the flattest curve over the signal's 0.65 to 1.15 V. The tg bench
(signoff sim) gives 1446 ohm at most at ss_cold for W 4 / 12 um and 557 to 1037 ohm at the other
corners. Each tg gate then carries about 10 fC on its nfet and 20 fC on its pfet for a full clock
swing at tt, about 0.34 pF equivalent for 31 pfets, about half of the filter's 62 tg, on one phase (an estimate from that count), under the 1.5 pF that the
clkgen bench loads each phase with.

Whole filter, PCC in the far-plate form:

| run | tg (um) | units int1..int5 | corner | tolerance | filter HD3 (dBc) | flatness (dB) |
|---|---|---|---|---|---|---|
| fD (earlier) | 2 / 4 | 16 each | ss_cold | 1e-3 | -63.3 | 0.533 |
| earlier | 2 / 4 | 20 each | ss_cold | 1e-3 | -58.2 | 0.349 |
| a | 6 / 12 | 16 each | ss_cold | 1e-3 | -63.98 | |
| g | 6 / 12 | 16 each | ss_cold | 1e-3 | | 0.545 |
| b | 4 / 12 | 16 each | ss_cold | 1e-3 | -64.92 | |
| c | 8 / 8 | 16 each | ss_cold | 1e-3 | no output (earlier sequencer; not probed) | |
| d | 6 / 12 | 20 each | ss_cold | 1e-3 | -67.72 | |
| f | 6 / 12 | 20 each | ss_cold | 1e-3 | | 0.380 |
| e | 4 / 12 | 20 each | ss_cold | 1e-3 | -68.36 | |
| h | 4 / 12 | 20 each | ss_cold | 1e-3 | | 0.378 |
| i | 4 / 12 | 20 each | tt | 1e-3 | -72.53 | |
| j | 4 / 12 | 20 each | ss_hot | 1e-3 | -65.31 | |
| k | 4 / 12 | 20 each | ff_hot | 1e-3 | -71.83 | |
| p | 4 / 12 | 26 20 20 20 20 | tt | 1e-3 | -68.89 | |
| q | 4 / 12 | 30 20 20 20 20 | tt | 1e-3 | -68.28 | |
| v | 4 / 12 | 26 20 20 24 20 | tt | 1e-3 | -67.98 | |
| u | 4 / 12 | 26 20 20 20 20 | ss_cold | 1e-3 | -63.67 | |
| s | 4 / 12 | 26 20 20 20 20 | ss_hot | 1e-3 | -64.38 | |
| w | 4 / 12 | 26 20 20 24 20 | ss_hot | 1e-3 | -62.56 | |
| x | 4 / 12 | 20 each, vcm source 1 ohm | tt | 1e-3 | -67.66 | |
| r5 | 4 / 12 | 20 each | tt | reltol 5e-4 | -79.97 | |
| T5 | 4 / 12 | 20 each | ss_cold | reltol 5e-4 | -65.89 | |
| T6 | 4 / 12 | 20 each | ss_hot | reltol 5e-4 | -63.89 | |
| T4 | 4 / 12 | 20 each | tt | maximum step 10 ns | -83.70 | |
| T1 | 4 / 12 | 20 each | tt | reltol 2.5e-4 | -78.54 | |
| T10 | 4 / 12 | 20 each | ss_cold | maximum step 10 ns | -67.67 | |
| T11 | 4 / 12 | 20 each | ss_hot | maximum step 10 ns | -66.14 | |
| T12 | 4 / 12 | 20 each | ff_hot | maximum step 10 ns | -73.31 | |
| T8 | 4 / 12 | 20 each | tt | maximum step 5 ns | -76.39 | |
| O1 | 2 / 4 (product) | 16 each | tt | maximum step 10 ns | -64.80 | |

With tg at W 4 / 12 um and 20 units an OTA, flatness at ss_cold falls to 0.378 dB and HD3 at
ss_cold to -68.4 dBc at the benches' tolerance, against 0.533 dB and -63.3 dBc of the product;
the wider tg alone does not help flatness (0.545 dB at 16 units). More current in int1 than in
the others makes HD3 worse at every corner (runs p, q, s, u, v, w). At tt no tolerance tried settles
the figure: -72.5 (reltol 1e-3, 50 ns step), -80.0 (5e-4), -78.5 (2.5e-4), -83.7 (10 ns step) and
-76.4 dBc (5 ns step), runs i, r5, T1, T4 and T8. The circuit's own third harmonic at tt lies
under the solver's error there, somewhere below about -72 dBc, and the model's -77.5 dBc lies
inside that scatter. At ss_cold and ss_hot, where the circuit distorts more, reltol 5e-4 moves the
figure by 2.5 and 1.4 dB towards the row, and with a 10 ns step the four corners read -83.7,
-67.7, -66.1 and -73.3 dBc, at least 6.1 dB inside the row. The product's circuit reads -64.80 dBc at tt with a 10 ns step (run O1) against
-65.06 in the signoff run, so its figures are not set by the step, and its model (-67.4 dBc)
stays within 2.6 dB of it.

The switched form of PCC (sections of commit "PCC in its switched form with one current an OTA")
with tg W 4 / 12 um, int1 to int5 at 26, 12, 18, 11 and 16 units, at ss_cold: -56.81 dBc with
PCC (run l) against -51.41 dBc without (run m), 5.4 dB of improvement, but under the hd3 row's
-60 dBc, and flatness 0.547 dB (run n). With the narrow tg the same circuit gave -53.73 and
-52.20 dBc there (HD3 against the amplifier currents).

## Branch switches sized per branch

The signal-side switch cell tg takes its widths as parameters (wn, wp, default 2 / 4 um, L 0.35
um), and each branch subcircuit passes its instance's widths to its four tg (netlist/branches.spice).
A plain ngspice sweep outside the project's benches (ss, -40 C, 1.7 V, 1 mV across, 0.65 to 1.15 V
in 5 mV steps) gives the tg's highest on-resistance as 3.10 kohm at 2 / 6 um, 1.45 at 4 / 12 and
0.70 at 8 / 24 um, about 5.7 kohm um over the nfet width with the pfet three times the nfet. Each
bottom-plate-sampled branch takes the nfet width on a 0.5 um grid whose R x C with its nominal
capacitor is nearest 3.5 ns, at least 2 / 6 um; the tracked-and-held branch h3 and the PCC far
plates (br_p), which are not bottom-plate sampled, keep 2 / 4 um. The tg bench (schematic,
`signoff sim ... tg`, runs tg_ssc and tg_tt) prints each branch's R x C with the corner's
capacitor, 14% above nominal at ss_cold:

| branch | C nominal (pF) | tg nfet / pfet W (um) | R x C ss_cold (ns) | R x C tt (ns) |
|---|---|---|---|---|
| s1a | 0.92 | 2 / 6 (minimum) | 3.26 | 1.35 |
| s1b | 1.12 | 2 / 6 (minimum) | 3.99 | 1.65 |
| s1d | 2.04 | 3.5 / 10.5 | 3.92 | 1.68 |
| h1 | 4.60 | 7.5 / 22.5 | 3.92 | 1.73 |
| h5 | 5.11 | 8 / 24 | 4.08 | 1.80 |
| h6 | 1.53 | 2.5 / 7.5 | 4.25 | 1.78 |
| h2 | 3.68 | 6 / 18 | 3.94 | 1.74 |
| h7 | 0.20 | 2 / 6 (minimum) | 0.73 | 0.30 |
| l1 | 2.66 | 4.5 / 13.5 | 3.87 | 1.69 |
| l5 | 1.84 | 3 / 9 | 4.19 | 1.77 |
| l2 | 2.76 | 4.5 / 13.5 | 4.02 | 1.75 |
| l4 | 1.53 | 2.5 / 7.5 | 4.25 | 1.78 |
| h3 (tracked and held) | 1.84 | 2 / 4 | 8.85 | |
| pcc_int1 (far plate) | 2.25 | 2 / 4 | 10.81 | |
| pcc_int2 (far plate) | 5.73 | 2 / 4 | 27.52 | |
| pcc_int4 (far plate) | 1.64 | 2 / 4 | 7.86 | |

The last four rows are not bench figures: the 2 / 4 um cell's 4.20 kohm from the sweep above
times the bench's ss_cold capacitor. l3 is unswitched.

Runs on this circuit (schematic, `signoff sim signoff/blellipticfilter.toml BENCH --corner NAME -j1`,
the gain bench with `--samples 0`, which leaves out its mismatch samples at that corner;
one process each):

| run | bench | corner | figures |
|---|---|---|---|
| tg_ssc | tg | ss_cold | branch_switch_rc 4.25 ns (h6, l4; row at most 4.5); rc_tgv_h5 16.68 ns (row at most 38) |
| tg_tt | tg | tt | branch_switch_rc 1.80 ns; rc_tgv_h5 7.63 ns |
| gain_ssc | gain | ss_cold | gain at 5 kHz -0.093 dB, at 30 kHz 0.340 dB, flatness 0.433 dB (row within 0.5); int_rst after wake-up 0.2 mV, ready 1.7 V |
| hd3_ssc | hd3 | ss_cold | HD3 -62.72 dBc, HD5 -87.37 dBc, SNDR 62.4 dB, fundamental 492 mV, idd 212.9 uA |
| gain_ssc_base | gain | ss_cold | the circuit before (commit 7c7c28b, every tg 2 / 4 um), same benches: gain at 5 kHz -0.103 dB, at 30 kHz 0.435 dB, flatness 0.538 dB (row missed) |
| hd3_ssc_base | hd3 | ss_cold | the circuit before: HD3 -64.40 dBc, HD5 -100.31 dBc, SNDR 64.0 dB, idd 212.5 uA |

h5's path through its tg at 8 / 24 um and one tgv is 16.7 ns at ss_cold, against 26.3 ns that the
row gave for two tgv (doc/crossings.md) and 34.6 ns computed for the narrow tg (4.20 kohm) and one
tgv (2.57 kohm).

At ss_cold, all at 16 units an OTA, the per-branch sizes bring flatness from 0.538 dB (missed) to
0.433 dB (met), and take HD3 from -64.40 to -62.72 dBc and HD5 from -100.3 to -87.4 dBc. A
likely cause, not probed: with the switches' distortion smaller, less of int1's own distortion
at 16 units is cancelled (HD3 at ss_cold: where it arises, above). The row (at most -60 dBc) is
still met. The sizes have not been
run with int1 clean (more current in int1), nor at tt, ss_hot and ff_hot, nor in the mismatch
samples, nor through the model bench; the model still takes one tg resistance (the 2 / 4 um
cell's) for every branch.

## Read instant

The tone benches (benches/tones.py) read the differential output once a clock period, 40 ns
before each clk1 edge kT: 30 ns before clk2 starts to fall, while int5 holds and no switch moves
(third design review, V4). The same runs re-read at other leads before kT (`tones.figures(...,
lead=...)` on each run's out.txt), on the product's circuit with int1 at 24, 28 or 32 units and
int2 to int5 at 16, reltol 5e-4 (runs of the bias sweep below, schematic, tt), give HD3 in dBc:

| int1 units | build | 100 ns | 70 ns | 40 ns (read) | 20 ns | 10 ns | 0 (kT) | -10 ns |
|---|---|---|---|---|---|---|---|---|
| 24 | with PCC | -74.28 | -74.30 | -74.41 | -74.40 | -74.37 | -74.58 | -67.64 |
| 24 | without | -68.40 | -68.26 | -68.23 | -68.31 | -68.35 | -68.45 | -72.67 |
| 28 | with PCC | -76.98 | -77.04 | -77.13 | -77.17 | -77.15 | -77.24 | -68.36 |
| 28 | without | -68.41 | -68.31 | -68.32 | -68.34 | -68.35 | -68.51 | -70.81 |
| 32 | with PCC | -78.00 | -78.19 | -78.56 | -78.36 | -78.01 | -78.61 | -68.76 |
| 32 | without | -68.58 | -68.49 | -68.53 | -68.55 | -68.47 | -68.63 | -73.02 |
| 28, reltol 2.5e-4 | with PCC | -77.77 | -77.86 | -77.99 | -78.02 | -77.97 | -77.90 | -68.75 |

From 100 ns before kT to kT itself the figure moves by at most 0.6 dB; 10 ns after kT, inside the
edge's charge-injection recovery, it moves by up to 10 dB. The read 40 ns before kT lies inside
the flat stretch with 40 ns to spare. The last row is the 2.5e-4 run of the tolerance study
(below), re-read the same way: at both tolerances the instant moves HD3 by at most 0.3 dB before
the edge.

## Bias sweep of the far-plate form with per-branch switches

`make biassweep` (benches/biassweep.py, both builds, schematic, plain ngspice, one thread a
process) on the product's circuit: PCC in the far-plate form, branch switches sized per branch,
the restarting bias, 10 fF on the sequencer's nets and cells only, reltol 5e-4 (the hd3 deck's).
The table's ib is the nominal tt current of each count (0.2025 uA a unit).

| units int1..int5 | corner | nominal ib int1 (uA) | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) | idd with PCC (uA) |
|---|---|---|---|---|---|---|
| 24 16 16 16 16 | tt | 4.86 | -74.41 | -68.23 | 6.18 | 260.4 |
| 28 16 16 16 16 | tt | 5.67 | -77.13 | -68.32 | 8.81 | 271.8 |
| 32 16 16 16 16 | tt | 6.48 | -78.56 | -68.53 | 10.03 | 283.1 |
| 28 16 16 16 16 | ss_cold | 5.67 | -72.81 | -61.10 | 11.71 | 242.8 |
| 28 16 16 16 16 | ss_hot | 5.67 | -83.92 | -72.88 | 11.04 | 356.0 |
| 28 16 16 16 16 | ff_hot | 5.67 | -82.58 | -75.85 | 6.73 | 285.0 |

With int1 at 28 units the gain bench at ss_cold gives a flatness of 0.253 dB and a passband gain of
0.006 dB (`signoff sim signoff/blellipticfilter.toml gain --corner ss_cold --samples 0`, run
gain28_ssc), and the model bench at tt -78.09 dBc with PCC and -69.46 without, 0.96 dB from the
transistors' -77.13 (run model28). HD3 keeps at least 12.8 dB to the -60 dBc row at every corner.

Earlier runs of the same circuit at reltol 1e-3, made on a branch of this work that was lost with
its machine before it landed (the figures are those runs' reports; the branch also had the
restarting bias and the sequencer-only shunt), form the frontier at ss_cold:

| units int1..int5 | corner | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) | idd (uA) |
|---|---|---|---|---|---|
| 16 16 16 16 16 | tt | -65.50 | | | 237.7 |
| 16 16 16 16 16 | ss_cold | -60.91 (int1's own output -65.85) | | | 212.4 |
| 16 16 16 16 16 | ss_hot | -70.63 | | | 311.9 |
| 24 16 16 16 16 | tt | -72.26 | -67.18 | 5.08 | 260.4 |
| 24 16 16 16 16 | ss_cold | -69.84 (int1's own -79.66) | -60.75 | 9.09 | 232.7 |
| 24 16 16 16 16 | ss_hot | -84.78 | -83.22 | 1.57 | 341.6 |
| 24 16 16 16 16 | ff_hot | -81.90 | -76.52 | 5.38 | 273.0 |
| 20 20 20 20 20 | ss_cold | -70.79 (int1's own -75.43) | -69.84 | 0.96 | 263.3 |
| 20 16 20 16 16 | ss_cold | -69.11 (int1's own -73.74) | -62.62 | 6.48 | 232.7 |

At 16 units the filter's HD3 at ss_cold rests partly on int1's own distortion (-65.85 dBc at its
output); from 24 units int1's output is clean (-79.66 dBc) and the filter reads -69.84 dBc there,
so the figure no longer rests on a cancellation. Raising int1 raises the PCC gain at tt (5.08 to
6.18 dB at 24 units as reltol goes from 1e-3 to 5e-4; 8.81 at 28 and 10.03 at 32), because PCC1
and PCC2 compensate the charge of int1's input branch and of the branch that int1 drives, and the
copy without PCC is set by int1's settling instead (it stays near -68.3 dBc). Raising every OTA to
20 units buys little HD3 at ss_cold and no PCC gain. On these benches int1 at 28 units was the least
count with the pcc row met with margin at tt; at 24 it holds by 0.18 dB only. The product now
takes 36, chosen on the pcc bench with the whole circuit on transistors (doc/failures.md, PCC
improvement under 6 dB with the whole circuit on transistors). At 16 units each,
the same branch's gain bench gave a flatness of 0.294 dB at ss_cold.

Two sets nearer the edge, by `make biassweep` on the benches as they now stand (the sequencer as
XSPICE logic, reltol 1e-3; run sweep17 of 2026-12-25, schematic, eight processes at once), at tt
and ss_cold:

| units int1..int5 | corner | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) | idd with PCC (uA) |
|---|---|---|---|---|---|
| 26 16 16 16 16 | tt | -76.40 | -69.23 | 7.17 | 265.6 |
| 26 16 16 16 16 | ss_cold | -71.59 | -61.13 | 10.46 | 237.3 |
| 28 14 14 14 14 | tt | -73.50 | -63.49 | 10.01 | 248.5 |
| 28 14 14 14 14 | ss_cold | -66.70 | -55.91 | 10.79 | 221.9 |

Both sets hold the hd3 and pcc rows at these two corners with int1 stepped by 7% and int2 to int5
by 12%; neither was run for flatness or at ss_hot and ff_hot, so the product keeps 28 and 16.

### On the extracted core

`benches/biassweep.py --extracted build/extracted/hiq_core.spice` (what `make biassweep` now runs)
on the product's circuit with the drawn core extracted, as the configuration simulates it; plain
ngspice, reltol 1e-3, the sequencer as XSPICE logic, one thread a process, eight to nine processes
at once (runs s19 round 1 and round 2, 2026-12-25 and 26). int1 and int2 to int5 were each stepped
down by one unit from the product's 28 and 16 (7% and 6%).

| units int1..int5 | corner | HD3 with PCC (dBc) | HD3 without PCC (dBc) | PCC gain (dB) | idd with PCC (uA) |
|---|---|---|---|---|---|
| 28 16 16 16 16 | ss_cold | -66.20 | -58.66 | 7.54 | 243.3 |
| 28 16 16 16 16 | ss_hot | -75.93 | -68.21 | 7.73 | 356.5 |
| 28 16 16 16 16 | ff_hot | -77.37 | -70.49 | 6.88 | 285.3 |
| 26 16 16 16 16 | tt | -70.97 | -65.35 | 5.63 | 266.6 |
| 28 15 15 15 15 | tt | -69.92 | -62.80 | 7.13 | 260.8 |
| 28 15 15 15 15 | ss_cold | -63.41 | -56.27 | 7.13 | 233.1 |
| 28 15 15 15 15 | ss_hot | -73.81 | -65.55 | 8.26 | 341.5 |
| 28 15 15 15 15 | ff_hot | -75.19 | -67.71 | 7.48 | 273.4 |

The product's own figures at tt are those of the signoff run on 9a76631 (-71.95 and -65.35 dBc,
6.60 dB); its rows here at ss_hot and ff_hot agree with that run's hd3 bench to 0.04 dB. With
int1 at 26 units the pcc row is missed (5.63 dB against 6): the copy without PCC stays at
-65.35 dBc, set by int2 and int4 slewing, not by int1, while the filter with PCC loses 1 dB. So
on that bench int1 at 28 was the least count in steps under 10% that met the pcc row at tt; the
product now takes 36 (doc/failures.md, PCC improvement under 6 dB with the whole circuit on
transistors).

int2 to int5 at 15 units hold every row run at every corner: HD3 at ss_cold -63.41 dBc, 3.41 dB
from the -60 dBc row (0.41 dB inside the 3 dB margin asked of the currents), PCC gain 7.13 dB at
tt, flatness 0.394 dB at ss_cold (`signoff sim signoff/blellipticfilter.toml gain --corner
ss_cold --samples 0` on a copy with design/currents.json at 15, run gainB_ssc), and idd_active
260.8 uA against 272.2.
The gain bench at 15 units (run gainB_rest, the same copy): flatness 0.224, 0.262 and 0.169 dB at
tt, ss_hot and ff_hot, 0.220 to 0.235 dB in the five mismatch samples at tt, passband gain -0.046
to -0.032 dB over the corners.
The product keeps 16 units: a change of currents changes every row, and the whole signoff run of
both views (the extracted core for the rows, the schematic core for the README's comparison) at
15 units was not run in this session; signoff/pending lists it (bias_sweep). 14 units (12% below
16) was not run on the extracted core; if the next step costs what the step from 16 to 15 did at
ss_cold (2.8 dB), HD3 there would be near -60.6 dBc, inside the row but outside the margin.

## Time-step tolerance

The hd3 and pcc benches simulate the sequencer as XSPICE logic of its gate netlist (rtl/gates2xspice.py)
and run at ngspice's default reltol 1e-3. On the product's circuit (per-branch switches, int1 at
28 units and the others at 16) the hd3 deck at tt, in plain ngspice with one process each and 8 to
10 runs sharing the 8 cores (runs x10, x5, x25 and x125 of 2026-12-25, schematic), gives:

| reltol | HD3 (dBc) | HD5 (dBc) | accepted steps | transient iterations | minutes |
|---|---|---|---|---|---|
| 1e-3 | -77.50 | -117.44 | 141964 | 756783 | 22.6 |
| 5e-4 | -77.29 | -120.45 | 189846 | 958555 | 43.7 |
| 2.5e-4 | -77.19 | -118.26 | 236920 | 1138590 | 51.9 |
| 1.25e-4 | -77.06 | -117.65 | 297280 | 1390131 | 60.2 |

Halving reltol from 1e-3 moves HD3 by 0.21 dB, and each further halving by 0.10 and 0.13 dB. The
outputs sampled at 5e-4 and 2.5e-4 differ by 1.25 uV rms.

With the sequencer's transistors in the same deck (the kit's cells, 10 fF on every node of the
sequencer), the figure had not settled: -77.13 dBc at 5e-4 and -77.99 at 2.5e-4 (0.86 dB), with
the sampled outputs 95 uV rms apart, mostly at the fundamental and the third harmonic, and
-75.73 dBc at 5e-4 with the maximum step cut from 50 to 10 ns (104723 steps). With the step
tolerance trtol at 1 instead of ngspice's 7, at 5e-4, the transistor deck gives -77.29 dBc, the
logic deck's figure, at 198031 steps; method gear at 5e-4 gives -80.87 dBc (137213 steps). The
XSPICE logic makes ngspice take about three times the time steps of the transistor deck at the
same reltol (Simulation speed), which resolves the clock edges finely enough; the transistor deck
needs as many steps to get there and then takes 1.8 times as long (79 against 43.7 minutes),
because its 366 transistors take about half of each evaluation. With int1 at 24 units reltol.py
gave -74.41 dBc at 5e-4 with the transistor deck, and on the design with all five OTAs at 16 units
halving reltol from 1e-3 moved HD3 by 1.28 dB (runs on a branch of this work that was lost, see
the bias sweep above); those figures were made with the sequencer's transistors.

The earlier study, on the first circuit:

`make reltol` runs the hd3 bench at tt in plain ngspice (the kit's tt library, the options of
benches/common.spice, maximum step 50 ns) at reltol 1e-3, 5e-4 and 2.5e-4, one process each. The
runs below are of the first circuit (PCC in its far-plate form), on the schematic.

| solver | reltol | trtol | HD3 (dBc) | HD5 (dBc) | transient iterations | accepted and rejected steps |
|---|---|---|---|---|---|---|
| sparse | 1e-3 | 7 | -66.70 | -108.20 | 252236 | 48495, 11691 |
| sparse | 5e-4 | 7 | -67.35 | -105.29 | not recorded | not recorded |
| klu | 1e-3 | 7 | -66.82 | -99.01 | 252260 | 48491, 11684 |
| klu | 5e-4 | 7 | -67.44 | -105.47 | 451425 | 80042, 29395 |
| klu | 2.5e-4 | 7 | -67.62 | -110.19 | 705780 | 128122, 46775 |
| klu | 5e-4 | 14 | -66.74 | -108.85 | 255067 | 48579, 11697 |

Halving reltol from 1e-3 moves HD3 by 0.62 dB, more than the plan's 0.5 dB; halving it from 5e-4
moves HD3 by 0.18 dB. The figure is therefore converged to 0.5 dB at reltol 5e-4, and not at the
1e-3 that the signoff runs use today. HD3 at 1e-3 reads about 0.8 dB worse than the converged
value, which is the safe side for the HD3 rows and not for the PCC improvement.

The error is set by the time steps and not by the Newton tolerance: reltol 5e-4 with trtol
doubled to 14 keeps the step tolerance of 1e-3 and takes the same steps, and gives the HD3 of
1e-3. Reltol 5e-4 costs 1.79 times the iterations of 1e-3 and 2.5e-4 costs 2.8 times, and no
looser setting of the other step controls was found that gives the same result (Simulation speed).

## Simulation speed

A whole-filter transient spends about three quarters of its time evaluating the kit's device
models and most of the rest factoring the circuit matrix, at about 150 accepted time points a
clock period, most of them near the clock edges. Options were compared on the hd3 deck cut to
60 us (plain ngspice, the kit's library, the first circuit on the schematic) at tt and at ss_cold
(1.7 V, -40 C), and then on the full hd3 deck at tt. Run times were taken with 8 to 11 runs
sharing the 8 cores, so they scatter by about 20%; the iteration counts are exact. The shift is
the largest difference of the differential output sampled at every rising edge of clk1 against
the run with the default options.

| options (60 us) | tt: transient time, iterations, speed | tt: shift (mV) | ss_cold: transient time, iterations, speed | ss_cold: shift (mV) |
|---|---|---|---|---|
| default (sparse solver, reltol 1e-3) | 90.7 s, 28620, 1 | | 151.1 s, 32173, 1 | |
| klu | 68.7 s, 28404, 1.32 | 0.010 | 98.8 s, 32635, 1.53 | 0.060 |
| klu, bypass=1 | 54.7 s, 28333, 1.66 | 0.23 | 104.2 s, 32705, 1.45 | 0.62 |
| klu, maximum step 200 ns | 86.7 s, 26728, 1.05 | 0.68 | | |
| klu, method=gear | 183.6 s, 63733, 0.49 | 0.27 | | |
| klu, reltol 5e-4 | 238.1 s, 49476, 0.38 | 0.39 | | |

The sparse solver named explicitly gives the default's result. `interp` was not run: it only
resamples the saved output onto the 10 ns grid, which holds more points than the accepted
steps, and the decks already save only the outputs and the supply current.

| full hd3 run at tt (534 us) | HD3 (dBc) | HD5 (dBc) | iterations | transient time |
|---|---|---|---|---|
| default | -66.70 | -108.20 | 252236 | 1218 s |
| klu | -66.82 | -99.01 | 252260 | 971 s |
| klu, bypass=1 | -66.39 | -88.26 | 255102 | 784 s |

The KLU solver takes the same time steps and is 1.25 to 1.5 times as fast, so
benches/common.spice selects it. HD3 moves by 0.12 dB with it at reltol 1e-3, a little more than
0.1 dB, because the figure at that tolerance is not converged (Time-step tolerance); at reltol 5e-4 the
two solvers agree within 0.09 dB (-67.35 and -67.44 dBc). Device bypass moves HD3 by 0.43 dB and
HD5 by 11 dB, and a longer maximum step or the gear method move the output as much as halving
reltol, so none of them is used. No option found here brings a whole-filter run down by more
than the solver's factor.

On the product's circuit the sequencer's transistors are the largest single cost. The hd3 deck cut
to 60 us at tt at reltol 5e-4, run side by side (runs base2 and noseq of 2026-12-25), took 297.6 s
of transient time with the sequencer's cells (7537 accepted steps, 45585 iterations) and 151.7 s
with the sequencer replaced by ideal sources of the same edges (6751 steps, 38553 iterations): its
366 transistors, of about 1250 in the filter, take half of the time. As XSPICE logic of the same
gate netlist (rtl/gates2xspice.py) the deck took 292.7 s at 19554 steps: from the first clock edge
inside the filter ngspice takes about 600 steps a clock period instead of about 210. Gate and
bridge delays from 1 ps to 1 ns, and ideal sources in place of the output bridges, leave the count
unchanged (runs l0 to l2, e4, e6, e7), and a 100 us RC deck with one adc_bridge and one flip-flop
shows the same restart of the step from 10 ps at each event (5216 steps against 3853). The logic
deck is therefore not faster at the same reltol, but its steps resolve the clock edges, its HD3 is
settled at 1e-3 (Time-step tolerance), and at 1e-3 it takes half the time of the transistor deck at
5e-4 (22.6 against 43.7 minutes in these study runs). In the signoff run of .ci/run on 5d129e0,
with nine or ten runs sharing the 8 cores, the hd3 runs with the logic at 1e-3 took 43 to 47
minutes each, as long as the transistor deck at 5e-4 had taken in the run on eadf957 (41 to 46), so
the change bought the tolerance and not sign-off time. The gain bench at tt with the logic at 1e-3 took longer than
with the transistors (27.2 minutes against 20.9 in the signoff run of .ci/run on eadf957, run
gainx; flatness 0.133 dB in both), so the gain and stop benches keep the transistors. The
hiqcore bench (sec1 into the drawn core, 303 us at a 20 ns maximum step) with the logic took 24
minutes for its four corners at once in a run of signoff/hiq_core.toml (SIGNOFF PASS), against
about 33 minutes for four corners two at a time with the transistors, so it keeps them too.

## A bias that restarts

The design review's third round (V5) found that the bias start-up acted only at enable or a
supply ramp: with en high and the clocks stopped, the core current collapses and the one-shot
start-up stays off. The start-up now senses the core current (xschem/bias_sch.py): two copies of
MN1 (4 / 2) pull a node y low against a weak load of four pfet_01v8 0.42 / 8 in series, gated by
enb; y is the kick device's gate, so the kick is on whenever the core current is below a tenth to
a fifth of its final value (the copies carry 4.6 to 11 times the load's current over the corners,
from the ng-branch currents of the biasout runs and the load's current at each corner's process
and temperature), and off once the core runs. In
power-down the load is off and MRY holds y at vss.

The restart bench (benches/restart.sp, figures by benches/restart.py) starts the cell, stops both
clocks low for 12 periods (20 us) from 30 us with en high, restarts them, and reads the time from
the restart until ib1 (into the OTA's ib diode) stays within 10% of its final value; ib1 during the
stop is its mean over the stop's last three periods. A longer stop is set with `--at nstop=N`
(periods). All figures are from the schematic, `signoff sim signoff/blellipticfilter.toml restart
--corner C -j1` (runs restart_C and restart_rows_C); the one-shot cell's runs were made on the
circuit before the change (runs restart_C_oldcell).

| corner | ib1 before the stop (uA) | ib1 in the stop (uA) | restart (us) | one-shot cell: ib1 in the stop (uA) | restart (us) |
|---|---|---|---|---|---|
| tt | 3.252 | 0.324 | 6.83 | 0.109 | 8.51 |
| ss_cold | 2.950 | 0.197 | 5.21 | 0.073 | 6.95 |
| ss_hot | 4.323 | 0.240 | 7.58 | 0.139 | 8.49 |
| ff_hot | 3.368 | 0.459 | 7.69 | 0.144 | 10.14 |

A 20 us stop does not show the fault: the one-shot cell's current falls as about 1/t and is still
2 to 5% of final when the clocks return, from where the core's own loop gain restarts it. Longer
stops at tt (runs restart_tt_long, restart_tt_oldcell_mid and restart_tt_oldcell_long):

| stop | ib1 in the stop (uA) | restart (us) | one-shot cell: ib1 in the stop (uA) | restart (us) |
|---|---|---|---|---|
| 20 us | 0.324 | 6.83 | 0.109 | 8.51 |
| 100 us | 0.316 | 7.58 | 0.0112 | 16.77 |
| 300 us | 0.313 | 7.63 | 0.0032 | 30.96 |
| 1 ms | 0.312 | 7.67 | 0.0010 | none (0.016 uA 35 us after the restart) |

The row bias_restart_long_stop (1 ms) reads 7.67 us at tt, 6.04 at ss_cold, 7.72 at ss_hot and
9.23 at ff_hot (runs restart_rows_C). While the clocks are stopped the start-up holds the core
at 5 to 14% of its final current instead of letting it fall to zero.

Other rows on the new cell (schematic): startup bench 13.39 us at tt (5.95 after enable; run
startup_tt2), 14.29 us at ss_cold (6.01; run startup_ss_cold), 14.28 and 12.69 us at ff, 1.7 V,
-40 and 85 C (run startup_ff_low), the supply ramp the later each time; the one-shot cell read
8.62 us at tt and 11.39 us at ss_cold (runs startup_tt_oldcell, startup_ss_cold_oldcell). The
kick now ends at a tenth to a fifth of the final current and the core approaches from below, which is
slower than the one-shot kick that lasted past the final current; one sense unit instead of two,
or three or two load devices instead of four, gave 13.45 to 13.51 us at ss_cold
(runs varA/B/C_startup_ss_cold), less than 0.9 us better, so the two-unit, four-load form stays. biasout: output error 0.367% at tt and 0.688% at ff_hot (0.41 and 0.53% at ff, 1.7 V,
-40 and 85 C), the same as the one-shot cell's 0.367% at tt; the cell's own current 3.39 uA at tt
(3.05 with the one-shot cell; the load carries the difference) and 3.61 uA at ff_hot. pd at tt:
0.806 uA, output common mode 899.98 mV, differential 0 mV, as with the one-shot cell. The planted
fault bias_no_startup (kick device's gate on vss) leaves the startup bench at 1000 us at tt (run
startup_tt_fault).

## Closed-form PCC equation

`make design` (the design script on commit a9e08d2; model only, the script's phase-accurate
network, no transistor run) prints each PCC site's C_P from the charge balance of its on-phase with
the whole output, at 10 kHz. The on-phase is phase 2 at every site, in which s1b, h1 and l1
deliver. The amplifier then supplies Q0 + C_P H, where Q0 is its charge without its own C_P and H
the charge per farad of C_P: in its on-phase C_P delivers C_P (v_source - v_out,end) in the
switched form, and C_P times the far plate's step less the output's in the far-plate form. Every
term is a phasor per volt of input from the rounded network; where Q0 and H are out of phase, the
script takes C_P = -Re(Q0 H*) / |H|^2, the size that leaves the least peak charge. For a lone
integrator (output from zero to C_in/C_F of its source) this is the thesis's
C_P = C_in (C_F + C_L) / (C_F - C_in) (tests/test_pcc_equation.py). The loads are C_F, the design
script's 350 fF fixed output load (CMFB capacitors, amplifier drains, switch junctions and wiring;
the section netlists carry 80 fF of it as output wiring), the plate parasitics that
netlist/mkbanks.py writes into the banks (bottom plate 4%: C_F's output plate, each reader's signal
plate, a far plate; top plate 1%: the far-plate C_P's output plate), the switched readers of that
phase, and the far plates of other sites that the output drives. The ADC loads int5 only, which
has no PCC.

On-phase terms, charge per volt of input (fC/V, magnitude / angle in degrees):

| site | C_F, its plate and the fixed load | readers in phase 2 | other sites' far plates | Q0 | H far-plate form | H switched form |
|---|---|---|---|---|---|---|
| int1 | 1211 / 0 | s1d 1953 / -21 | pcc_int2 at 65 units: 4469 / -19 and its plate 245 / -21 | 7817 / -17 (3116 / -13 without pcc_int2) | 0.881 / 180 | 0.351 / -114 |
| int2 | 3956 / -23 | h6 524 / -5 | none | 4455 / -21 | 0.667 / 161 | 0.509 / 144 |
| int4 | 1910 / -28 | none | none | 1910 / -28 | 0.502 / 152 | negative C_P with either sign |

Sizes in units of 102.2 fF:

| site | units.json (charge-table search, measured by the signoff run) | far-plate closed form, other sites off | far-plate closed form | switched closed form | lone equation |
|---|---|---|---|---|---|
| int1 | 22 | 33.77 | 83.14 | 16.32 | 12.93 |
| int2 | 56 | 65.29 | 65.29 | 82.95 | 66.57 |
| int4 | 16 | 37.19 | 37.19 | none (-13.18) | 35.68 |

The charge table checks these sizes (same run): the larger phase's peak charge with PCC against the
copy's without, at 0.5 V peak differential.

| tone | int1: units.json / far closed / switched closed | int2 | int4 |
|---|---|---|---|
| 10 kHz | 165 / 355 / 232% | 19 / 24 / 89% | 55 / 106 / 100% |
| 1 kHz | 168 / 329 / 244% | 10 / 19 / 86% | 55 / 85 / 100% |
| 20 kHz | 181 / 417 / 193% | 48 / 47 / 100% | 105 / 167 / 100% |
| 30 kHz | 196 / 477 / 85% | 90 / 91 / 100% | 142 / 220 / 100% |
| 36 kHz | 205 / 506 / 137% | 128 / 133 / 122% | 141 / 224 / 100% |

The best residue any C_P reaches at 10 kHz (same run, over both signs and both phases for the
source), phase 1 / phase 2 / larger phase: far-plate form int1 11 / 64 / 165%, int2 21 / 3 / 19%,
int4 99 / 0 / 54%; switched form int1 241 / 98 / 232% (with pcc_int2 at its switched closed form
charged from int1 in phase 1), int2 29 / 25 / 89%, int4 96 / 100 / 100%.

The far-plate closed form balances its on-phase (int4 to 0%, int2 to 3% of Q0; int1 to 29%) but
the far plate takes the same charge back in phase 1, so the larger phase grows: with the closed-form
sizes the gate is missed further at int1 and int4 than with the search's counts. int1's on-phase
charge is mostly pcc_int2's far plate, which int1 drives, and its s1d reader. The closed form for
int4 in the far-plate form is the lone equation itself (int3 holds in phase 2, so the far plate
steps by the very sample l1 took). The switched form cannot compensate int4 from int3 (its output
ends phase 2 above the int3 sample that C_P would carry) and leaves 98% of int1's phase-2 charge.
The product keeps the search's counts (22, 56, 16), which the signoff run measured; the closed
forms differ from them by 61, 9 and 21 units in the far-plate form, and the charge gate stays
missed at int1 and int4 (signoff/pending, design_pcc_charge_gate).

## The whole filter on the extracted core

Every whole-filter bench was run with the drawn core extracted (capacitance only) in place of
its schematic: signoff/blellipticfilter.toml given a `[[cell]]` hiq_core with `layout =
"build/layout/hiq_core.gds"` and `parasitics = "c"`, one bench and corner a `signoff sim` run
(reltol 1e-3, the hd3 and pcc benches with the sequencer as XSPICE logic), on three versions of
layout/hiq_core.tcl; the pcc bench's copy without PCC drops the extracted core's PCC devices
(netlist/nopcc.py, strip_cells). The schematic's figures are CI's signoff run on 5d129e0.

| figure | schematic | first layout | channels in mirror order | product layout |
|---|---|---|---|---|
| flatness, tt (dB) | 0.133 | | 0.552 | 0.180 (plain ngspice) |
| flatness, ss_cold (dB) | 0.253 | 0.527 | 0.690 | 0.331 |
| HD3, tt (dBc) | -77.47 | -68.31 | | -71.95 |
| HD3, ss_cold (dBc) | -72.94 | -62.38 | | -66.21 |
| HD3, ss_hot (dBc) | -81.25 | -72.36 | | -75.97 |
| HD3, ff_hot (dBc) | -84.13 | -72.85 | | -77.34 |
| PCC gain, tt (dB) | 8.20 | 6.97 (-68.31 against -61.33) | | 6.60 (-71.95 against -65.35) |
| rejection at 72 kHz, tt (dB) | 56.80 | | 58.00 | 59.66 |
| attenuation at 80 kHz, tt (dB) | 63.29 | | | 61.25 |

The first layout's couplings onto the integrators' nets and their fix are in doc/failures.md (The
whole filter on the first extracted core), with the four gain runs at tt on edited copies of its
extraction that separated them. On the product layout every capacitor extracts as its units plus
5.2 to 5.7%, int2's virtual grounds carry 360 and 354 fF to vss and int3's 248 and 234 fF, and
0.41 pF couples onto the integrators' nets from driven nets (from 1.47 pF).

Every row holds on the extracted core, and HD3 stands 5.5 to 6.8 dB above the schematic's at
every corner. Before the model took the extraction, its agreement goal (at most 3 dB at tt) would
have read 6.14 dB against its -78.09 dBc, since it carried the schematic's estimated plate and
wiring loads (4% and 1% of each capacitor, 40 fF on each virtual ground, 0.35 pF on each output),
and the extraction adds more (each capacitor's 5.4% between its own plates, and about twice the
estimated wiring on the virtual grounds); the configuration kept the schematic core (commit
7c98484) until the model took the extracted core's capacitances (next section). These runs did
not include the gain bench at ss_hot, ff_hot and in the mismatch samples, or the wake and pd
benches; the signoff run of .ci/run on 9a76631 ran all of them on this layout (README, Results).

The model's parameters come from block benches of the schematic OTA. With the OTA drawn by
layout/hiq_core.tcl and extracted in those benches (a `[[cell]]` ota with its layout, `signoff
sim` of the model bench at tt on a copy of the configuration), the model's HD3 moved from -78.09
to -78.04 dBc (gm 71.7 uS and slew 6.41 uA for int2's OTA): the extracted OTA is not what moves
the transistors' HD3 by 5.5 dB, and the model does not yet carry the mechanism that does.

The hd3 bench at tt on edited copies of the product layout's extraction (plain ngspice, the deck
of benches/typical.py at commit 0fbb555, which takes an extracted core; one process each):

| extraction | HD3 (dBc) | idd (uA) |
|---|---|---|
| every capacitance kept | -71.95 | 272.2 |
| only each capacitor's own couplings and those to ground | -75.13 | 271.5 |
| no parasitic capacitance | -80.52 | 271.3 |

The first row equals the signoff sim run's -71.95 dBc. The 0.41 pF that still couples driven
nets onto the integrators' nets costs 3.2 dB, and each capacitor's own 5.2 to 5.7% with the loads
to ground another 5.4 dB (the schematic, with its estimated loads, reads -77.47 dBc). A model that
takes the extracted core would need both: the capacitors and loads of the extraction, and the
couplings from driven nets as branches of their own.

## The model on the extracted core

model/extraction.py reads the drawn core from the cells netlist that signoff hands the model
bench (hiq_core is in its `cell` list, so the netlist holds Magic's capacitance-only extraction).
It counts each capacitor's units in each half against design/units.json, and maps every wiring
capacitor onto the model's half circuit: the core's ports name the model's nets (o2p is int2's
output, vg3n int3's virtual ground at polarity -1, h1_bp the bottom plate of h1, which is on int1's
output in phase 1 and on vcm in phase 2, pcc2_fp the far plate of pcc_int2), and every other net
(supplies, vcm, bias, clocks, the amplifiers' inner nets) is an ac ground. A capacitor C between
physical nets A and B adds C / 2 between their model nets with their polarities, the half
circuit's share of the differential charge, so couplings across the halves subtract. The
capacitors the core holds lose their estimated plate shares, and int2 and int3 their estimated
virtual-ground and output wiring (40 and 80 fF); the amplifiers' own output load (0.27 pF of the
0.35 pF) and input capacitance stay. A core whose wiring is exactly the estimates gives the
estimated model's outputs to 1e-9 V (tests/test_extraction.py).

| run | model HD3 with PCC (dBc) | model without PCC (dBc) | transistors with PCC (dBc) | transistors without PCC (dBc) | error at tt (dB) |
|---|---|---|---|---|---|
| signoff run of .ci/run on 7c98484, schematic core, estimated loads | -78.09 | -69.46 | -77.47 | -69.27 | 0.63 |
| plain Python on run s18e's tt parameters, extracted core, estimated loads | -78.04 | -69.43 | -71.95 | -65.35 | 6.09 |
| the same with the extraction's capacitances | -72.69 | -65.59 | -71.95 | -65.35 | 0.74 |
| signoff run of .ci/run on 9a76631, extracted core, the model bench reading it | -72.74 | -65.61 | -71.95 | -65.35 | 0.78 |

The model's noise estimate moves with the loads too: 157.6 uVrms at tt and 162.5 at ss_hot on the
extracted core (run on 9a76631), against 155.9 at tt on run s18e's parameters with the estimates.
The model's run takes about 12 s for both builds.

