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
       current from the model at tt (run); the transistor sweep `make biassweep` (not yet run).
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
     - CI wall time, printed by .ci/run (run: 4172 s for the sign-off run on 8 cores with other
       work on the machine, over the 30-minute aim); the reltol study `make reltol` (run: halving reltol
       moves HD3 by 0.65 dB, over the 0.5 dB target; doc/studies.md).
   * - S1
     - A static 2 pF output load misses the charge that a switched ADC sampling capacitor draws
       every period (0.5 pC against 0.05 pC at 1 Vpp).
     - high
     - Every whole-filter bench loads each output with 2 pF reset to vcm in clk1 and connected
       through a transmission gate in clk2; the design script books 2 pF x V on int5 in phase 2.
     - Every whole-filter bench (run).
