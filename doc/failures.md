# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic unless named.

## OTA mirror ratio from fingers
A 4:1 current mirror drawn as one `W=4 nf=4` device carried 2.96 uA instead of 4 uA (ota_gain bench, tt). The kit's model treats a fingered device differently from separate unit devices. Every ratio in the OTA is now built from separate identical unit instances.

## OTA PMOS current sources in triode
The PMOS top sources carried 3.1 uA instead of 4 uA and the output common mode needed the CMFB control 95 mV away from its reference. pfet_01v8 needs 1.1 to 1.3 V of |Vgs| at 1 uA, and the unit reference diode saw 1.2 V of Vsd against 0.35 V at the top sources. The reference is now cascoded on the same gate bias, and the CMFB reference comes from a half-size replica of one OTA side.

## OTA replica stuck low
The replica's folding node collapsed to 0.19 V. Its tail was two units instead of one and took all of the top current. The half-size replica now has one tail unit.

## OTA swing gain at ss_hot
The small-signal gain over +-0.25 V of swing dropped to 63.6 dB at ss_hot with the PMOS cascode bias diode at 0.42/4. The strong-inversion diode's overdrive rises with temperature, so the folding node sat 0.415 V below vdd. The diodes are now 0.42/2.5 (PMOS) and 0.42/7 (NMOS), giving at least 71.6 dB at every corner at ib = 1 uA.

## Bias stuck at zero with enable high from the start
An operating point solved with en high left the start-up node at vdd and the beta multiplier at 50 pA. The start-up node is held only by capacitance. It is now cleared while en is low, and every bench starts with en low (the datasheet requires en low while vdd ramps). That cell could not recover by itself from a collapse while en stayed high (next entry).

## Bias does not restart after the clocks stop
With en high and the clocks stopped, the switched-capacitor resistor stops, s charges through MN2 and the core current falls as about 1/t: ib1 reads 0.11 uA after 20 us, 0.011 uA after 100 us and 0.001 uA after 1 ms at tt (restart bench). The one-shot start-up (nor(y, enb), y cleared only while en is low) stays off, so the core restarts on its own loop gain alone, slower the longer the stop: 8.5 us after 20 us, 16.8 us after 100 us, 31.0 us after 300 us, and after 1 ms ib1 is still 0.016 uA 35 us after the clocks return. The start-up now senses the core current: two copies of MN1 pull y low against a weak load of four pfet_01v8 0.42 / 8 in series, and y drives the kick device, so the kick is on whenever the core current is below a tenth to a fifth of its final value. The cell restarts in 6.8 us at tt after 20 us and 7.7 us after 1 ms.

## Bias mirror headroom
pfet_01v8 mirror units needed 1.24 V of source-gate voltage at 0.3 uA, which left the core NMOS about 0.2 V of Vds at 1.7 V, ss_cold. The mirror now uses pfet_01v8_lvt units.

## Bias hold capacitor without a channel
A plain pfet_01v8 used as the hold capacitor on the mirror gate sat 0.8 V below vdd, under its threshold, so its channel never formed and it gave little capacitance. It is now a 20/20 pfet_01v8_lvt.

## Bias start-up on a supply ramp
The bias took 15.1 us to start on a 10 us supply ramp. The start-up node flipped at about 1.3 V of supply and ended the push while the current was still 0.3 uA, and the approach from below is slow. The start-up node's hold capacitor was raised from 2/2 to 4/4, giving 11.7 us.

## clkgen leakage at ff_hot
The idle current of clkgen was 1747 nA at ff_hot (clkgen bench). pfet_01v8 at L = 0.15 um leaks 48 nA per um of width there. Every pfet in clkgen now has L = 0.18 um, which gives 15 nA.

## clkgen non-overlap margin
With the feedback delay inverters at L = 4 um the non-overlap was 12.4 ns at tt and 13.3 ns at ff_hot against the 10 ns target. They are now L = 5 um, giving 18.9 and 16.0 ns.

## Sequencer synthesis
Yosys's `check -assert` failed with nets used but not driven, because the cell directions were unknown; the Liberty is now read with `read_liberty -lib` first. abc picked lpflow isolation buffers and clock inverters, which the design does not want; they are on the dont-use list. Yosys wrote `clk_en = bias_en` as an alias, which SPICE cannot express; `insbuf` inserts a buf_1.

## Sequencer miscounts in ngspice
In the whole filter the wake-up counter skipped and repeated counts, and int_rst even rose again after ready (whole-filter debug run at tt, ready never rose within 116 us). The kit's standard-cell netlists carry no junction or wiring capacitance, so their latch nodes hold charges far below ngspice's charge tolerance, and the time steps that suit the analog circuit let a latch resolve to the wrong state. Tighter tolerances (reltol 1e-4 with chgtol 1e-17, or trtol 1) fixed the counter but made the whole filter four times slower. 10 fF on every node (ngspice's cshunt), an estimate of the wiring and junction capacitance, fixed it at no cost in run time; with it ready rises 42.9 us after enable at tt.

## Enable raised at a clock edge
With en rising 10 ns before a clk1 edge the first synchroniser flop went metastable in ngspice and the sequence stalled. en is asynchronous and a real flop resolves, but a noiseless simulation may not. The benches raise en a quarter period after a clk1 edge, and the datasheet says en is synchronised by two flops.

## Operating point with every switch open
With en low every switch is open, most capacitor plates float and the operating point failed (gmin and source stepping both failed). Only ngspice's transient operating point got through, and only with a 10 ns maximum step, which made a whole-filter run take 35 minutes. 10 Gohm from every node to ground (rshunt) lets the operating point converge, and the maximum step is now 50 ns.

## Capacitor array far above the plan's estimate
The plan expected about 190 units a half. With the prototype's 0.08 dB ripple only 0.02 dB is left for rounding, and no rounding found by the joint integer search and a local search below about 700 units a half met 0.1 dB (design script). The array is 865 units a half (88 pF) including PCC; kT/C noise is then 117 uVrms, well inside its 260 uV budget, and the integrators' charges grow in proportion.

## HD3 of -20 dBc: amplifiers far too slow for the array
The first whole-filter run gave -20 dBc HD3 and a fundamental 4.9 dB low (hd3 bench at tt, OTA at ib = 1 uA, 4 uA tail). Integrator outputs sampled at each phase end showed int1 already at -28 dBc: int1 had to move about 2 pC in phase 1 with 4 uA of slew current, and its unity-gain frequency with the 88 pF array left a time constant of about 270 ns in a 0.8 us phase. Every width in the OTA is now four times larger and the bias delivers 4 uA to each OTA (16 uA tail, 52 uA an OTA); HD3 is then -62.7 dBc over one cycle at tt (whole-filter debug run) and every integrator's amplitude agrees with the design script within 1%.

## PCC gate missed at int1 and int4
The design script's charge table misses its 30% gate. With the far-plate form, PCC2 added about 1.2 pC to int1 and int4 kept 55% of its charge. With the switched form the best capacitor at int1 leaves 99% of its phase-2 charge and the best at int4 96% of its phase-1 charge (design script): the capacitor must also be charged to the output's own level, C_P v_out, and at int1 and int4 the output is near the source's amplitude and far from its phase, so what the capacitor hands over is mostly taken back. int2 keeps 29% and 25% of its phase charges. int1 then carries PCC2's charge, 1705 fC against 724 fC without PCC. The gate is kept and stays missed at int1 and int4.

## PCC does not improve HD3
The pcc_improvement row asks the copy without PCC to be 6 dB worse than the filter at typical. Three attempts are recorded; none reached it.
1. PCC sized by the lone-integrator rule of the plan's first draft was never built: the design script's charge table showed it over-compensating int2 (design review R1).
2. PCC sized by the per-phase charge balance of each integrator as connected, with every far plate on its source in phase 1 (design script, first committed sizes 21, 65 and 16 units). int2's peak charge fell to 27% of the copy's, but int1 took the far plate of PCC2 in the phase in which it also drives int2's input branch.
3. The far plates of PCC2 and PCC4 on their sources in phase 2 (the committed design, 22, 56 and 16 units). The model gives -73.2 dBc with PCC against -78.2 dBc without at tt, and the pcc bench on the schematic gives the figure in the README. With PCC2 cut to one unit the model gives -76.0 dBc, still worse than the copy.
The model's bias sweep (OTA current and gm scaled from 0.25 to 1 times the 16 uA tail, tt parameters) shows PCC between +1.0 and -5.0 dB at every current: -26.8/-25.8, -38.6/-40.7, -47.7/-50.3, -61.7/-65.2 and -73.2/-78.2 dBc with and without PCC. The cause is the same as the missed charge gate: most of each amplifier's charge goes to the switched readers of its output, which draw C x V every period and which a PCC capacitor driven from the input signal cannot supply, and the far plate of PCC2 moves int2's charge to int1 instead of removing it. A topology whose readers draw only the change of their source (unswitched or tracked-and-held branches), or PCC capacitors driven from the integrator's own input branch's sampled charge, is needed. Fix, found later: the far-plate form meets the row once int1 carries 28 bias units (8.59 dB at tt, -77.01 against -68.42 dBc, signoff run of .ci/run on commit eadf957): the copy without PCC stays near -68.4 dBc whatever int1's current, while the filter with PCC gains 2.7 dB from 24 to 28 units of int1 and 1.4 dB more to 32 (doc/studies.md, Bias sweep of the far-plate form with per-branch switches).

## Flatness at ss_cold
The gain at 30 kHz is 0.623 dB above the gain at 5 kHz at ss_cold against the 0.5 dB row (gain bench; 0.187 dB at tt, 0.428 at ss_hot). The design script's rounded filter gives -0.031 dB, so the rise comes from the circuit: the high-Q biquad's poles move outwards when its integrators settle incompletely, and at ss_cold the virtual-ground switches reach 8.9 kohm with up to 5 pF behind them. Wider virtual-ground switches or a shorter time constant for int2 in phase 1 are the next attempt; the row stays open. Fix, found later: the branch switches sized per branch and the shunt capacitance taken off the filter's nodes (sequencer only) give 0.253 dB at ss_cold with int1 at 28 units (signoff run of .ci/run on commit eadf957; 0.433 dB with the per-branch switches alone, cshunt still on every node).

## Bias start-up at fast, hot and low supply
The crossings run found the bias start-up on a 10 us supply ramp at 20.13 us at ff, 85 C, 1.7 V against the 20 us row (18.48 us at 1.9 V). The start settled towards its final current from below through the 3.5 pF hold capacitor on the mirror gate. The rebuilt bias cell (below) starts within 10.96 us there and 11.42 us at its worst corner (startup bench, plain ngspice, schematic).

## Bias outputs that were not copies of the reference unit
Each 4 uA output was a W 4 / L 8 device mirroring a W 1 / L 8 reference, so an output carried 3.58 uA at tt and 2.27 to 5.15 uA over the ranges (second design review, P2). The reference branch is now five separate W 1 / L 8 units and every output is a count of the same units, read from design/currents.json; the largest output error is 0.71% over nine corners and crossings (biasout bench, plain ngspice).

## Bias ripple after the rebuild
The first rebuild (five reference units, 22 switched-capacitor units a side, 28 hold units, one 3.5 pF mirror-gate hold) had 17% peak-to-peak output ripple at tt, so the start-up never stayed within 10% of its final current (startup bench, 44 us). With four times the core current the mirror-gate pole sat four times higher, and the dip on the resistor node each time an empty capacitor connects reached the mirror gates. The mirror-gate hold is now four 20/20 pfets and the resistor node's hold 60 units, giving 6.0% at tt and at most 7.4% at every corner.

## Mirror-gate hold against start-up time
Eight to ten mirror-gate holds cut the ripple to 4.4% but slowed the ramp start-up to 17.6 to 19.3 us at ff, 85 C, 1.7 V, because the approach from below runs at the hold capacitance over the diode's gm. Four holds and more capacitance on the resistor node give 11.4 us at the worst corner.

## Bias current after more hold on the resistor node
Raising the resistor node's hold dropped the output current by 6% (3.91 to 3.69 uA at tt), since the average of MN2's exponential current over a period falls when the dip is smaller. The switched capacitor went from 22 to 24 units a side, giving 0.2025 uA a unit at tt.

## Virtual-ground switches at ss_cold
tgv (W 1 / 2 um) was 8.8 kohm at ss_cold against 3.7 at tt, so h5's 5.1 pF settled through 17.6 kohm in about 90 ns next to int2's 190 ns closed-loop time constant (second design review, P4). tgv is now nfet_01v8_lvt W 3 and pfet_01v8_lvt W 6 um, 2.57 kohm at ss_cold and R x C of 26.2 ns for h5 through two switches (tg bench). Its charge injection is three times the old one; W 2.5 would leave only 16% of margin on the one-fifth rule.

## PCC in its switched form at ss_cold
The switched form (one plate on vcm, the other charged from its source in one phase and on the integrator's output in the other; int2 with a capacitor for each phase) gives 13.2 dB of HD3 improvement at tt with int2 and int4 at 12 and 11 units of the bias cell and int1 at 26 (-71.9 against -58.7 dBc, `make biassweep`, reltol 1e-3). At ss_cold the same circuit gives -53.7 dBc and the copy without PCC -52.2. Raising int2 to 18 or 22 units, int1 to 34, or int3, int4 and int5 together leaves the filter with PCC between -53.9 and -54.6 dBc at ss_cold, while the copy at int2 = 18 units reaches -58.2 (whole-filter runs at ss_cold, schematic). Probes of every integrator's output at ss_cold show int1 clean (-87 dBc) and the distortion first at int2 (-51 dBc of its own 163 mV).

Eight more runs at ss_cold (int2 at 18 units, reltol 1e-3) narrowed it without finding the cause: the PCC capacitors' on-switches widened to tgv, -53.6 dBc; PCC1 removed, -54.0; PCC2's phase-2 capacitor alone, -55.9; its phase-1 capacitor alone, -56.7; int3, int4 and int5 raised to 24, 16 and 22 units, -55.0; the earlier bias cell and tgv with int2 at 0.6 of the earlier current, -52.3 against -51.9 without PCC. Every switched-PCC variant costs 2 to 4 dB at ss_cold against its copy, and no current brings the filter within the -60 dBc that the hd3 row met with the far-plate form (-60.5). Because that row may not be missed once met, the product keeps the far-plate form (three capacitors of 22, 56 and 16 units), and the switched form stays in the history with these runs. The next attempt is to find the ss_cold mechanism first, with probes of int2's output stage and common mode while the capacitors connect. The later runs of the far-plate form at ss_cold (next section) trace its distortion there to the branch switches (tg); the switched form adds tg switches on signal nodes, so the same cause probably bears on it, which has not been run.

## HD3 at ss_cold falls as the OTA current rises
With the rebuilt bias cell at 20 units an output (4.06 uA at tt, 3.69 uA at ss_cold) and PCC in the far-plate form, HD3 at ss_cold was -58.2 dBc against the -60.5 of the earlier bias cell, which gave less current there (whole-filter hd3 deck at ss_cold, reltol 1e-3, schematic). At 24 and 28 units HD3 fell further, to -56.1 and -55.6 dBc, and at 17 and 16 units it rose to -60.3 and -63.3. The five outputs are now 16 units each (3.24 uA at tt), which gives -70.6 dBc at ss_hot; flatness at ss_cold is then 0.533 dB, over its row, and stays listed.

The first explanation given here, that the OTA's output stage runs out of headroom at 1.7 V and -40 C, does not hold: the OTA's dc gain stays at 73 to 76 dB over +-0.35 V a side at ss_cold at every current from 2.2 to 4.4 uA (plain ngspice .op and .ac with an ideal common-mode servo), and the crossings run gives 74.5 to 75.0 dB over +-0.25 V a side there. Whole-filter runs at ss_cold with probes on every integrator's output (doc/studies.md, HD3 at ss_cold: where it arises) find the cause:
- The trend is not the bias cell's: with ideal current sources in its place, 2.95 uA an OTA gives -66.6 dBc and 4.4 uA gives -56.1 dBc.
- At 16 units int1's own output carries -58 dBc of third harmonic, which falls as its current rises, and that distortion partly cancels a larger one that arises after int1; with int1 at 20 or 24 units its output is clean (-66 to -78 dBc) and the filter falls to -59.2 and -57.2 dBc. The -63.3 dBc of the product at ss_cold therefore rests on a cancellation, not on a clean signal path.
- The distortion after int1 comes from the branch switches (tg, nfet 2 um and pfet 4 um, L 0.35 um): with every tg at 8 um and 8 um the filter gives -65.9 dBc at 4.4 uA an OTA, 9.8 dB better; wider virtual-ground switches (tgv) alone give -56.0 and wider CMFB switches alone -56.7, no change. At 1.8 V with the same ss models, -40 C and 4.4 uA, the filter gives -87.6 dBc: the tg's conductance at 1.7 V and -40 C, where both of its devices work near threshold at mid-supply, sets HD3 at ss_cold.

A fix was found and is not in the product: tg at nfet W 4 and pfet W 12 um (L 0.35), 0.76 to 1.45 kohm over 0.65 to 1.15 V at ss_cold against 1.4 to 3.9 kohm, with the five bias outputs at 20 units, gives -68.4 dBc and a flatness of 0.378 dB at ss_cold, and -72.5, -65.3 and -71.8 dBc at tt, ss_hot and ff_hot (whole-filter hd3 and gain decks, reltol 1e-3, maximum step 50 ns, schematic; doc/studies.md, Branch switches resized). It stays out because the same runs showed that the hd3 bench's tolerance, not the circuit, sets the resized filter's HD3 at tt (next entry), where the model stands 5.0 dB from the benches' figure, over its 3 dB goal.

## HD3 at tt not settled by the bench's tolerance
On the resized circuit (tg W 4 / 12 um, 20 units) the hd3 deck at tt gives -72.53 dBc at reltol 1e-3 and a maximum step of 50 ns (the benches' setting), -79.97 dBc at reltol 5e-4, and -83.70 dBc at reltol 1e-3 with a maximum step of 10 ns (plain ngspice, schematic), and -78.54 dBc at reltol 2.5e-4 and -76.39 dBc with a 5 ns step: the settings scatter it over 11 dB without settling. Once the tg no longer distorts, the solver's error in each phase is larger than the circuit's own third harmonic at tt, so the bench's figure there is not the circuit's. The model gives -77.5 dBc for the same circuit (model bench, signoff sim at tt), 5.0 dB from the benches' 50 ns figure, so the model goal (within 3 dB), which needs a settled transistor figure, cannot be judged on that circuit; the product keeps the narrow tg and 16 units until the bench's tolerance settles. With a 10 ns maximum step the resized circuit reads -67.67, -66.14 and -73.31 dBc at ss_cold, ss_hot and ff_hot. The product's circuit reads -64.80 dBc at tt with a 10 ns step against -65.06 in the signoff run, so the step does not set its tt figure (the other corners were not rerun). The model's HD3 comes entirely from the OTAs' large-signal transfer (with a linear transfer it gives -103.7 dBc; with the gain curve flat, -77.7), and it is converged in its own steps (-77.3 dBc at 200 and 400 steps a phase).

## A mismatch sample with no output
In the signoff run of .ci/run the gain bench's fixed-seed mismatch sample 4 at tt gave a 5 kHz gain of -188.7 dB: the differential output stayed near -0.1 mV for the whole run, while the other four samples gave -0.008 to 0.001 dB. No row judges the samples' gain, and that sample's flatness (-0.022 dB) lies inside its limits only because both tones are lost. A first probed 70 us rerun, which showed int1 and int2 following the input, was run without the kit's ngspice start-up lines (`set ngbehavior=hsa`, `set ng_nomodcheck`) and so drew another mismatch: it was not sample 4. A rerun of signoff's own deck of that sample with those lines (plain ngspice, outside the project; its operating point equals the signoff run's) finds the cause in the wake-up sequencer, not in the analog path: at 38.36 us, in one accepted 5.9 ns trapezoidal time step with clk1 steady, the solution jumps the sequencer's `released` flop (both latches), `int_rst` and every OTA's rstb to their other states, with no node driving them, and trapezoidal ringing follows. `int_rst` rises 5 us after the reset had ended and holds all five integrators at vcm for the rest of the run, while the count goes on and raises ready at 46.7 us; `released` is set only at count 15, so nothing sets it again. With method=gear the same sample keeps `released` and gives -0.0035 dB at 5 kHz. Fix: `released` is set at every clk1 edge from count 15 on and `ready` at every edge from count 23 on (rtl/seq.sv), so that a lost state ends within one clock period; in a copy, with `released` forced low at 61 us in sample 1, the present sequencer's output stays dead and the changed one's reset ends at 61.68 us, and the sequencer bench passes on the changed RTL. The gain bench now prints the highest int_rst and the lowest ready from 100 us to its end, judged by the rows reset_released (every corner and the five mismatch samples) and ready_held.

## Sequencer miscounts with capacitance on its nets only
The third design review (V4) found that ngspice's cshunt, 10 fF on every node of a whole-filter deck, delays clkgen's late edges by 21 to 28 ns against the clkgen bench and loads every virtual ground. With cshunt removed and 10 fF on each of the sequencer's 29 nets only (rtl/gates2spice.py --net-cap), the wake bench at tt (signoff sim, schematic) raised ready about 22 us after enable instead of about 43 us and the sequencer counted wrong: the latch nodes inside the kit's flops still carry no capacitance, and those are the nodes whose charge falls under ngspice's charge tolerance (entry Sequencer miscounts in ngspice). The sequencer's netlist now also carries copies of the kit's cells with 10 fF on each internal node (--cell-cap), written into build/seq/seq.spice at build time; the filter's own nodes carry none.

## PCC in its switched form, sized by its equation (third attempt)
The third design review (V1) asked for PCC in the switched form of plan section 6 at int2 and int4, PCC1 switched from the filter input, each C_P from a closed-form charge-compensation equation with the site's real on-phase load and the C_P v_out term. Built on the per-branch switches and the sequencer-only shunt, with the five OTAs at 16 bias units (runs of 2026-12-25 on a branch of that work that was lost with its machine before it landed; the figures are those runs' reports, schematic, reltol 1e-3):
- pcc bench at tt: -57.14 dBc with PCC against -67.76 dBc without, so PCC costs 10.62 dB; with the PCC capacitors' switches widened to nfet / pfet W 6 / 18 and 13 / 39 um, -57.02 dBc with PCC, no change.
- hd3 bench at ss_cold: -51.23 dBc, int1's own output -62.85 dBc; the hd3 row (-60 dBc), met by the far-plate form, is missed.
- gain bench at ss_cold: flatness 0.311 dB, passband gain -0.225 dB.
The widened switches leave the figure where it was, so the switches' resistance does not bound it. What bounds it is the charge each capacitor takes back: in the switched form C_P must be charged to the output's own level (C_P v_out) in its on-phase, and at int2 and int4 the output's swing and phase differ from the source's, so most of the charge handed over is drawn back, and the difference lands on the OTA in the phase whose end the next stage samples. The design script's charge table showed the same before the build (best residues of 99% and 96% at int1 and int4, entry PCC gate missed at int1 and int4). This is the third recorded attempt at the switched form (the first: commit "PCC in its switched form with one current an OTA", entry PCC in its switched form at ss_cold, with its eight runs; the second: the same circuit with tg at W 4 / 12 um, doc/studies.md, Branch switches resized, runs l to n); the product keeps the far-plate form, which holds every row met today, and the pcc_improvement row stays listed with its best figure.

## hiq_caps: MIM too close to other metal 3 (layout)
The first capacitor array (layout/hiq_core.tcl) had 13,449 errors in Magic's full rules, most of them capm.11 (a MIM at least 1.34 um from unrelated metal 3) and via enclosures. Columns were 10 um apart, which left exactly 1.34 um between a MIM and its neighbour's bottom plate, and the channel's metal-3 jogs sat 0.8 um under the MIMs; the vias were painted as bare 0.4 um contacts with no metal beyond them. The columns are now 10.4 um apart, 1.4 um separate each row's bottom plates from its channel's first and last tracks, and each via is a 0.32 um contact in 0.6 um pads of both metals: zero errors in both decks (signoff/hiq_core.toml).

## hiq_caps: a rerun painted over the last run's cell (layout)
A rerun of the script after a change of pitch gave 23,151 errors: Magic loaded the cells that the previous run had saved in build/layout and painted the new array over the old one. The script now deletes its .mag and .gds files before it draws.

## hiq_core: one MIM too many (layout)
The first whole core failed LVS with 31 distinct MIMs against 30 (parallel units as one): a MIM from vg2p to vg2n. The script sorted devices into rows by a match of "cap" in the model name, which also took the array's instance (hiq_caps) and drew one unit for it in the OTAs' MIM row, wired to its first two nets. Rows now take only the kit's models (sky130_fd_pr__*); LVS matches.

## ota: vias too close on short devices (layout)
The first OTA cell had 83 errors in Magic's full rules, metal-1 and metal-2 spacing under 0.14 um. On the 0.42 / 0.35 um switches the gate's via sat on the gate contact, 0.12 um from a diffusion's metal, and on the 0.15 um-long devices of the reset inverter the two diffusions' vias were 0.12 um apart. The gate's via now sits just over its contact, and the diffusions' vias keep 0.24 um or more from the device's centre: zero errors in both decks.

## The whole filter on the first extracted core: flatness missed (layout)
With the drawn core extracted (capacitance only) into every whole-filter bench, the first layout gave, in runs of `signoff sim` (one bench and corner each): flatness 0.527 dB at ss_cold against 0.253 on the schematic, over the 0.5 dB row; HD3 -68.31, -62.38, -72.36 and -72.85 dBc at tt, ss_cold, ss_hot and ff_hot against the schematic's -77.47, -72.94, -81.25 and -84.13 (CI's signoff run on 5d129e0); PCC gain 6.97 dB at tt (-68.31 against -61.33 dBc). The extraction put 1.47 pF in all onto the nets whose charge goes straight into an integrator (the virtual grounds, the branches' top plates, h3's held bottom plates) from driven nets: in the core the vertical spines lay in port order, so h1_tn ran beside h1_bp (47 fF) and each branch's other pairs alike; in the array's checkerboard each unit's top plate lay beside the other half's bottom plates; and in the array's channels, in name order, vg2n ran beside o2p (0.26 pF, against 0.05 pF from o2n onto vg2p). A coupling between one half's top plate and the other half's bottom plate subtracts from the capacitor: h7 lost 13% and h6, the damping that sets the high-Q biquad's Q, 1.7%. A channel order that mirrored the halves removed the asymmetry but put int2's output beside its virtual ground, 1.8% more on int2's integrating capacitor than on any other: flatness 0.552 dB at tt and 0.690 at ss_cold. Four gain runs at tt on edited copies of that extraction (plain ngspice, benches/typical.py's deck) took the parts apart: every coupling kept, 0.554 dB; only each capacitor's own and the to-ground couplings, 0.302; no parasitic capacitance, 0.105; int2's own coupling scaled to the others' share, 0.399. Fix (layout/hiq_core.tcl): the array's rows alternate halves (still common-centroid by the point mirror), each channel ends in a vss track the row's width, the quiet nets keep to the middle of every channel, and in the core their spines lie together between two vss shield spines. 0.41 pF is left onto those nets, each capacitor extracts as its units plus 5.2 to 5.7%, and the gain run at tt gives 0.180 dB.

## The whole filter on the extracted core: the model's agreement lost
With the drawn core extracted into every whole-filter bench (the configuration of commit 0fbb555), every row run held, but HD3 at tt read -71.95 dBc against the model's -78.09: the goal hd3_model_error_db (at most 3 dB, 0.63 on the schematic) would read 6.14 dB, and the CI run of that commit was stopped before it finished. Cause: the model carries the schematic's estimated plate and wiring loads; hd3 runs at tt on edited copies of the extraction put 3.2 dB on the couplings from driven nets that the layout still leaves (0.41 pF) and 5.4 dB on each capacitor's own parasitics and the loads to ground, and an extracted OTA in the model's block benches moved the model by 0.05 dB (doc/studies.md, The whole filter on the extracted core). The configuration kept the schematic core (commit 7c98484) until the model could take the extraction. Fix: the model bench lists hiq_core, reads its extraction from the cells netlist and takes every wiring capacitor onto its half-circuit nets in each phase, couplings across the halves included, in place of the estimated loads of the capacitors and integrators the core holds (model/extraction.py); the configuration lists the core with its layout again. In the signoff run of .ci/run on 9a76631 the model reads -72.74 dBc against the transistors' -71.95 (0.78 dB), with every row met (doc/studies.md, The model on the extracted core).

## The drawn OTA's common-mode feedback reads the differential signal (layout)
With the drawn OTA extracted in int1, int4 and int5 as well as in the core, and a 1 Vpp 10 kHz tone at the input from t = 0, the output common mode when ready rose read 915.88 mV with the tone's phase at 316 degrees and 890.45 mV at 136 (wake_tone bench at tt, `signoff sim`, run wt_old, on the layout of commit 04976eb), against 890 to 910 mV; over the 30 reads after ready it swung by 65 mV, in phase with the differential output. Cause: the OTA's six CMFB units stood side by side in one order (CCP CCN CAP CAN CBP CBN) and every channel's tracks lay in name order, so a plate or track of one half ran beside one of the other half with nothing to mirror it: abp-atn 19.2 fF against abn-atp 0.4, bbp-btn 22.3 against 0.4, atp-bbn 18.3 against 0.1 in the OTA alone. In phase 1 abp is on ctrl and atn on outn, so the CMFB's charge balance weighed outn 23 fF (11%) more than outp, and 25 and 31 fF (12 and 15%) in the core's two OTAs. Fix (layout/hiq_core.tcl): each OTA's devices in mirror image, the common ones in rows of their own and each p-half device at its n twin's mirror place about the row's centre, the n twin drawn flipped; every channel's tracks in mirror image too (the p halves, the common nets, the n halves reversed, vss shield tracks between the groups), the differential tracks as long as the channel's longest, and each pair's spines side by side between vss shield spines. The CMFB's weights now differ by 0.7 fF in the OTA alone and 1.0 to 1.5 fF in the core's OTAs (0.3 to 0.7%), and the common mode swings by 0.1 to 2 mV over the 30 reads.

A first mirror order (pairs side by side between single vss shields) left 2 to 3.6 fF between one pair's n track and the next pair's p track, past the shield, without a mirror; the mirror image of the whole channel removed it. The mirror image then put the clock p1 beside the CMFB's ctrl (5.7 fF against 0.3) in the input pair's channel, and the output common mode sat at 912 to 920 mV whatever the tone's phase (runs wt_new at every corner); with that one coupling deleted from the extraction it read 901.8 mV at tt (plain ngspice, run r_nop1). The clocks (p1, p1b, p2, p2b, rst, rstb) now lie apart from the analog common nets, behind a vss shield track, in every channel of the OTA: 0.7 fF is left on ctrl from p1, and the common mode reads 903.6 mV at tt (run r_ex5).

## PCC improvement under 6 dB with the whole circuit on transistors
The pcc bench simulated the sequencer as XSPICE logic and read the output 40 ns before each clk1 edge; with the sequencer's gate netlist as transistors and the output read as the ADC samples it (halfway down clk2's falling edge), the product's circuit (int1 at 28 bias units, the drawn OTA extracted in int1, int4 and int5) gave -69.75 dBc with PCC against -64.41 without at tt, 5.34 dB against at least 6 (`signoff sim ... pcc --corner tt`, run pcc24_28, on the mirrored OTA layout before the clocks were set apart). Cause: the improvement sat at the limit by design: between 26 and 28 units of int1 it moved by about 1 dB (doc/studies.md, Bias sweep of the far-plate form with per-branch switches, On the extracted core), more than its margin, because PCC1 and PCC2 compensate the charge of int1's input branch and of the branch that int1 drives, while the copy without PCC is set by int2 and int4 slewing and does not move with int1. Attempts, each one run of the same bench on a copy with design/currents.json changed: int1 at 32 units, -72.04 against -64.44 dBc, 7.60 dB (run pcc24_32); int1 at 36 units, -72.54 against -64.28 dBc, 8.26 dB (run pcc24_36), where four more units move it by 0.66 dB. Fix: int1 at 36 units (7.29 uA at tt), at which a step of 7% in int1's current moves the figure by about 0.3 dB; idd rises by 22.5 uA. With the OTA's clocks then set apart from ctrl (the entry before) the bench reads 7.49 dB (-72.02 against -64.53 dBc, run v_pcc), 1.49 dB over the row.

## stb bench: no operating point at tt with the drawn OTA and int1 at 36 units
With the drawn OTA extracted in the stb bench's ten loops and the bias cell at 36 units for int1, the bench's first transient found no operating point at tt under the kit's compatibility mode (`set ngbehavior=hsa`, as signoff runs it): gmin and source stepping failed and no phase margin was measured (`signoff sim ... stb`, run v_small); with the OTA's schematic, or the bias cell at 28 units, it converged, as it did without that mode. Cause: the operating point of ten OTAs with their dc loops closed through 1 kH and a common-mode servo of gain 100 took more than ngspice's 100 Newton iterations a step. Fix: the deck allows 1000 (`.options itl1=1000`); gmin stepping then completes and the run gives the phase margins of the run that converged without the mode (89.21 and 91.60 degrees for int1 in phase 1, plain ngspice). At ff_hot the operating point still comes from ngspice's transient fallback, which signoff notes (signoff run of .ci/run on 127ee57); gminsteps=100, itl1=5000 and method=gear did not change that (plain ngspice on that run's deck), and its 22 phase margins lie within 0.41 degrees of the same deck with the OTA's schematic, whose operating point converges by gmin stepping.
