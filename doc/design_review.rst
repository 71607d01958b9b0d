Design review
=============

The plan was reviewed before design work by reading and hand calculation only, and again for a
second set of cases. Each finding is listed with its failing case, its severity, the fix and the
run that covers it. "Run" means the covering bench or script has been executed on the circuit as
committed; "not yet run" means the test exists in the plan only or its bench is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PCC sized by the lone-integrator equation over-compensates integrators whose damping or
       feedback branch transfers in the same phase as the compensated input.
     - high
     - Phasing rule: compensated input in phase 2, damping and feedback in phase 1 (int1, int2,
       int4); the design script sizes each PCC capacitor from the per-phase charge balance of the
       integrator as connected, with switched loads drawing C x V.
     - Design script charge table (run; the 30% residue gate is missed at int1 and int4); pcc bench
       at tt (run: -3.8 dB, the row is open); model with and without PCC (run).
   * - R2
     - The PCC return step moves the kick into the other phase, where the next stage samples.
     - medium
     - The return step falls in the phase of the feedback charge; the far plate of PCC2 and PCC4
       sits on its source in phase 2 so the driving stage sees balanced loads.
     - Design script charge table (run); per-phase virtual-ground steps and residues with and
       without PCC, `make pccsteps` (run at tt, results in doc/studies.md).
   * - R3
     - PCC far plates load the previous stage in its sampled phase.
     - medium
     - The design script books the far-plate charge on the driving amplifier and prints it.
     - Design script charge table (run: int1 carries 1.2 pC with PCC against 0.75 pC without, so
       the gate fails); `make pccsteps` probes int3's virtual ground (run).
   * - R4
     - A bias set at typical for slewing fails HD3 at the slow corners.
     - high
     - Beta multiplier whose resistor is a switched capacitor of MIM units, so the OTA current
       tracks C x fs.
     - bias_dc and startup benches at four corners and three crossings (run); HD3 against OTA
       current from the model at tt (run); the transistor sweep `make biassweep` (run for the
       switched form at tt and ss_cold only, see P9).
   * - R5
     - At 5 to 20 uA an OTA settles fully, so PCC shows nothing.
     - high
     - OTA currents from the sweep of R4, a few uA expected.
     - pcc bench at tt (run); the model's current sweep (run: PCC gains between +1.0 and -5.0 dB
       from 0.25 to 1 times the bias, see doc/failures.md).
   * - R6
     - The SC CMFB cannot converge before ready.
     - high
     - Outputs and virtual grounds at vcm and CMFB capacitors preset to their final charge while
       rst is high; refresh capacitors equal to the CMFB capacitors, refreshed in both phases.
     - wake bench, vocm at every clk1 edge and the enable pulse (run at all four corners and five
       mismatch samples: 900.6 to 908.8 mV at ready).
   * - R7
     - 50 units of 200 to 300 fF miss the noise budget and the rounding precision.
     - high
     - Noise sets the total, a joint integer search sets the counts, the unit is 102 fF.
     - Design script gates (run: ripple 0.096 dB, rejection 56.6 dB, kT/C 117 uVrms); stop bench
       (run: 55.97 dB at 72 kHz); the model's noise row (run: 161 uVrms at ss_hot).
   * - R8
     - An unswitched input branch sees the continuous input half a period late.
     - medium
     - Every branch from the input samples it at the end of phase 1 (delay-free, delayed and the
       tracked-and-held branch alike); the zero at z = -1 comes from two input branches in
       opposite phases of int1.
     - stop and gain benches at tt against the design script's figures (run: 55.97 against 56.52 dB
       at 72 kHz, 0.187 against -0.031 dB of flatness; the flatness difference is settling).
   * - R9
     - Power-up with en high leaves the sequencer undefined.
     - medium
     - en low while vdd ramps is a datasheet requirement; every bench holds en low for two clk1
       periods first; the sequencer resets asynchronously.
     - Every whole-filter bench (run); the Icarus reset test starting from unknown flop states
       (run: no output unknown after reset).
   * - R10
     - The double-size pcc run and the CI budget break the 30-minute aim.
     - medium
     - pcc runs the two builds as two ngspice processes at once; only sampled outputs and supply
       current are saved; the maximum time step is 50 ns.
     - CI wall time, printed by .ci/run (signoff run); the reltol study `make reltol` (run at 1e-3,
       5e-4 and 2.5e-4 with KLU: halving reltol moves HD3 by 0.62 dB from 1e-3 and 0.18 dB from
       5e-4; the benches stay at 1e-3, listed in signoff/pending; doc/studies.md). On the circuit
       with the resized tg (not the product) the tt figure scatters from -72.5 to -83.7 dBc over
       reltol 1e-3 to 2.5e-4 and maximum steps of 50 to 5 ns (run, doc/studies.md, Branch switches
       resized): a settling tolerance is needed before that circuit enters the product.
   * - S1
     - A static 2 pF output load misses the charge that a switched ADC sampling capacitor draws
       every period (0.5 pC against 0.05 pC at 1 Vpp).
     - high
     - Every whole-filter bench loads each output with 2 pF reset to vcm in clk1 and connected
       through a transmission gate in clk2; the design script books 2 pF x V on int5 in phase 2.
     - Every whole-filter bench (run).
   * - P1
     - PCC as first built supplies no net charge and slows settling: -3.8 dB at tt.
     - high
     - The switched form (one plate on vcm, the other charged from its source in one phase and on
       its integrator's output in the other, int2 with a capacitor for each phase) was built and
       measured, and then taken out of the product again: it gains 13.2 dB at tt but leaves the
       filter near -54 dBc at ss_cold at every current tried (doc/failures.md). The product keeps
       the far-plate form; the finding stays open.
     - Whole-filter runs of both forms at tt and ss_cold (run, doc/studies.md); pcc bench (signoff
       run, far-plate form).
   * - P2
     - The bias cell's outputs are not copies of its reference unit (3.58 uA for 4 at tt).
     - high
     - The reference branch is five W 1 / L 8 units and each output a count of the same units,
       read from design/currents.json.
     - Row bias_output_error at every corner and at ff, 1.7 V, -40 and 85 C (biasout bench, run);
       crossings run (run, doc/crossings.md).
   * - P3
     - An ideal 4 uA source biases the block benches and the model's decks.
     - medium
     - The model's decks, the ota_gain bench and the stb bench take the bias cell's output-mirror
       gate voltage from a transient of the bias cell on the filter's clocks and then hold it for
       the .op, .ac and .noise analyses, so the OTA carries the bias cell's own output current.
     - Model bench (run); ota_gain bench at the crossings (run); stb bench at tt and ss_cold (run:
       4.06 and 3.69 uA a loop, least margins 87.6 and 89.3 deg).
   * - P4
     - The virtual-ground switches are too resistive at ss_cold (8.8 kohm).
     - high
     - tgv is nfet_01v8_lvt W 3 and pfet_01v8_lvt W 6 um, 2.57 kohm at ss_cold.
     - Row tgv_settling (tg bench, run at the crossings: 26.3 ns at ss_cold against 38 ns); gain
       bench at ss_cold and in the mismatch run (signoff run).
   * - P5
     - In power-down the outputs are driven, while the documents said they float.
     - medium
     - The outputs sit at vcm through the reset switches in power-down; the README and datasheet
       say so.
     - Rows pd_output_cm and pd_output_dm (pd bench, run).
   * - P6
     - The PCC equation leaves out the charge C_P takes from the output's level.
     - high
     - For the switched form, the per-phase charge balance with the whole output, with each site's
       best residue printed. That script is in the history with the switched form; the product's
       design script still sizes the far-plate form by its charge table.
     - Switched-form design script (run: int2 29% in phase 1 and 25% in phase 2, int1 99%, int4
       96%); not yet run on the product's form.
   * - P7
     - The filter input cannot stand in for int1 and int3 as a PCC source.
     - high
     - Sources as in the thesis: the input for int1, int1 for int2, int3 for int4 (both forms).
     - Charge tables at 1, 10, 20, 30, 36 kHz and 72 + 80 kHz (run, switched form); stop bench
       (signoff run).
   * - P8
     - Currents set by HD3 alone, while flatness already fails at ss_cold.
     - high
     - Each current is the largest of the HD3, flatness and charge-table needs. With the far-plate
       form the five outputs are at 16 units (3.24 uA at tt); at ss_cold int1's distortion there
       partly cancels the branch switches' (tg), which are to be resized before the currents are
       chosen again (doc/studies.md, HD3 at ss_cold: where it arises).
     - Gain bench at every corner (signoff run); gain bench at ss_cold with the switched form at
       int2 = 12 units (run: 0.511 dB); with tg at W 4 / 12 um and 20 units each, 0.378 dB and
       -68.4 dBc at ss_cold (run, doc/studies.md, Branch switches resized; not in the product).
   * - P9
     - Currents chosen by a model 6.7 dB off, on a coarse sweep of two corners.
     - high
     - Currents chosen on transistors by `make biassweep`, in steps of one unit (0.2 uA).
     - `make biassweep` (run for the switched form at tt and ss_cold, doc/studies.md; not run at
       ss_hot and ff_hot, nor for the far-plate form); whole-filter runs of the far-plate form at
       ss_cold against int1's and the other currents (run, doc/studies.md).
   * - P10
     - int3 and int5 cannot settle without slewing at any current.
     - medium
     - int3 and int5 keep their own currents; raising int3, int4 and int5 together by 22 to 38%
       moved HD3 at ss_cold by at most 1 dB with the switched form.
     - hiq section deck (run at tt); whole-filter runs at ss_cold (run); hd3 rows (signoff run).
   * - P11
     - The stability bench matches neither phase and leaves out PCC loads.
     - low
     - One loop a phase with that phase's loads, PCC included, typed out from design/units.json
       by benches/stbloads.py.
     - stb bench (run at tt and ss_cold: least margins 87.6 deg differential, 89.5 deg common
       mode).
   * - P12
     - The sign-off run leaves no room for the extracted core.
     - high
     - The KLU solver (1.25 times as fast); the pcc bench's two builds run at once.
     - CI wall time, printed by .ci/run (run: 3448 s for the signoff run on 8 cores on a clean
       clone of 2e5257f, 3143 s on 9a76631, every whole-filter bench with the extracted core:
       within the 75 minutes asked with the extracted core, over the 45-minute aim, which
       signoff/pending lists as signoff_time); option study (run, doc/studies.md).

Third review
------------

The third review (V1 to V5) read the netlists, cells, benches and clock timing of the circuit that
landed after the second. "Run" has the meaning given above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - PCC sized by a table search in the far-plate form, against the charge-compensation
       equation with each site's real load; the pcc row missed (-2.47 dB at tt).
     - high
     - The switched form with C_P from the closed-form equation was built and measured three
       times and costs HD3 (third attempt: -10.62 dB at tt, -51.23 dBc at ss_cold); the product
       keeps the far-plate form and meets the pcc row by raising int1, whose input branch and
       output branch PCC1 and PCC2 compensate, to 28 units (36 since W2).
     - pcc bench at tt (signoff run of .ci/run on 5d129e0: 8.20 dB, -77.47 against -69.27 dBc); bias sweep of both builds at every corner
       (run, doc/studies.md); the switched form's runs (doc/failures.md). The design script
       prints the closed-form C_P of each site with its terms, for both forms, beside the counts
       and checks them with its charge table; every gate runs before units.json is written
       (tests/test_pcc_equation.py, tests/test_design.py; doc/studies.md, Closed-form PCC
       equation). The closed-form far-plate sizes (int1 83 units with the other sites at theirs,
       int2 65, int4 37, against 22, 56 and 16) leave more charge than the
       counts the product keeps, and the charge gate stays missed (pending).
   * - V2
     - C_P2 loads int2 in both phases; flatness 0.537 dB at ss_cold.
     - high
     - Per-branch switches and no shunt capacitance on the filter's nodes; int1 at 28 units (36
       since W2), the others at 16.
     - gain bench at ss_cold (run gain28_ssc: 0.253 dB; signoff run of .ci/run on 5d129e0: 0.253 dB) and the
       mismatch samples (same run: 0.131 to 0.156 dB).
   * - V3
     - One tg size (2 / 4 um) serves 0.2 to 5.7 pF, so R x C spans a factor of 25 and HD3 at
       ss_cold rested on int1's distortion cancelling the switches'.
     - high
     - tg widths as parameters of the one cell; bottom-plate-sampled branches 2 / 6 to 8 / 24 um
       for about 3.5 ns nominal R x C at ss_cold; h3 and the PCC far plates stay at 2 / 4 um.
       tgv_settling models h5's tg and tgv (16.7 ns).
     - tg bench rows branch_switch_rc (4.25 ns at ss_cold, at most 4.5) and tgv_settling (run,
       signoff run); int1's own HD3 at ss_cold -79.66 dBc at 24 units (run, doc/studies.md), so
       the filter's figure no longer rests on a cancellation.
   * - V4
     - The tone benches read the output on the clock edge; cshunt's 10 fF on every node delays
       clkgen's late edges and loads the virtual grounds.
     - medium
     - The read 40 ns before each clk1 edge; 10 fF only on the sequencer's nets and the internal
       nodes of its cells (rtl/gates2spice.py); the hd3 and pcc benches with the sequencer as
       XSPICE logic, at reltol 1e-3.
     - Re-read of the bias sweep's tt runs at seven instants (run: at most 0.6 dB from 100 ns
       before the edge to the edge, doc/studies.md, Read instant); wake bench at tt (run: ready
       at 42.93 us); reltol study on the product (run x10 to x125: halving 1e-3 moves HD3 by
       0.21 dB; doc/studies.md, Time-step tolerance).
   * - V5
     - The one-shot bias start-up dies with the clocks while en is high.
     - medium
     - The start-up senses the core current (two copies of MN1 against a weak load drive the kick
       device).
     - restart bench rows bias_restart (20 us stop) and bias_restart_long_stop (1 ms stop) at
       every corner (run: 5.2 to 9.2 us; signoff run); crossings run (doc/crossings.md: 5.96 to
       8.46 us); the planted fault bias_no_startup (signoff run).
   * - W1
     - The drawn OTA's CMFB couplings lacked mirrors; output common mode followed the signal.
     - high
     - OTA drawn in mirror image: devices, MIM units, tracks, spines; clocks apart from ctrl.
     - wake_tone row, every corner (run: CI on 127ee57, 902.1 to 905.2 mV).
   * - W2
     - PCC improvement 5.34 dB with the whole circuit on transistors, read as the ADC samples.
     - high
     - int1 at 36 bias units, where 7% of its current moves the figure by about 0.3 dB.
     - pcc bench, sequencer as transistors (run: CI on 127ee57, 7.49 dB).

Minor findings of the third review: the OTA's comments now give ib 3.24 uA at 16 units and 7.29 uA
for int1 at 36, MN1's Vds and vdsat as the review measured them; the design script prints sec1's
real pole (22.4 kHz, tests/test_design.py); the README's and the datasheet's tables hold the
product's figures from the signoff run only.
