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
An operating point solved with en high left the start-up node at vdd and the beta multiplier at 50 pA. The start-up node is held only by capacitance. It is now cleared while en is low, and every bench starts with en low (the datasheet requires en low while vdd ramps). The cell still cannot recover by itself from a collapse while en stays high.

## Bias mirror headroom
pfet_01v8 mirror units needed 1.24 V of source-gate voltage at 0.3 uA, which left the core NMOS about 0.2 V of Vds at 1.7 V, ss_cold. The mirror now uses pfet_01v8_lvt units.

## Bias hold capacitor without a channel
A plain pfet_01v8 used as the hold capacitor on the mirror gate sat 0.8 V below vdd, under its threshold, so its channel never formed and it gave little capacitance. It is now a 20/20 pfet_01v8_lvt.

## Bias start-up on a supply ramp
The bias took 15.1 us to start on a 10 us supply ramp. The start-up node flipped at about 1.3 V of supply and ended the push while the current was still 0.3 uA, and the approach from below is slow. The start-up node's hold capacitor was raised from 2/2 to 4/4, giving 11.7 us.
