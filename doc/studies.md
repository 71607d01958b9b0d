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

## Time-step tolerance

`make reltol` runs the hd3 bench at tt in plain ngspice (the kit's tt library, maximum step
50 ns) at ngspice's default reltol and at half of it.

| reltol | HD3 (dBc) | HD5 (dBc) |
|---|---|---|
| 1e-3 | -66.70 | -108.20 |
| 5e-4 | -67.35 | -105.29 |

Halving reltol moves HD3 by 0.65 dB, more than the plan's 0.5 dB, so the benches' default
tolerance is not yet shown to be converged; the signoff runs keep reltol at 1e-3 because a tighter
tolerance would put CI past its time limit. The same deck under signoff's headers gives -66.52 dBc.
