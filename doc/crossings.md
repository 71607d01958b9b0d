# Block benches at the crossings

Each block's shortest bench is run once on the schematic at the crossings of the specification's
ranges, outside CI, with `signoff sim benches/crossings.toml BENCH --corner CORNER`. The crossings
are:

- ff_hot_low: fast transistors and passives at 85 C on the low supply (ff, 1.7 V, 85 C, resistance
  and capacitance low);
- ss_cold_fastpass: slow transistors with fast passives (ss, 1.7 V, -40 C, low);
- ff_cold_low: fast transistors, cold, low supply, fast passives (ff, 1.7 V, -40 C, low), where the
  bias cell's switched-capacitor resistor gives the least current with the fast devices;
- ff_hot_slowpass: fast transistors with slow passives (ff, 1.9 V, 85 C, high).

benches/crossings.toml also holds tt and the sign-off corner ss_cold (ss, 1.7 V, -40 C, high), for
single block runs at those corners.

## Blocks changed with the restarting bias

Run once each with `signoff sim benches/crossings.toml BENCH --corner
ff_hot_low,ss_cold_fastpass,ff_cold_low,ff_hot_slowpass`, on the schematic netlists of build/xschem
with the start-up that senses the core current and design/currents.json at 16 units an output
(commit "Sequencer-only shunt capacitance ..."; the ota_gain bench biases the ota from ib2, as
below). The restart bench stops the clocks for 20 us with en high.

| bench | figure | ff_hot_low | ss_cold_fastpass | ff_cold_low | ff_hot_slowpass | limit |
|---|---|---|---|---|---|---|
| bias_dc | output current (uA) | 3.33 | 2.23 | 2.26 | 4.42 | |
| bias_dc | bias own current (uA) | 3.43 | 2.33 | 2.41 | 4.60 | |
| bias_dc | output ripple, peak to peak (%) | 5.43 | 6.89 | 6.37 | 6.34 | |
| bias_dc | supply current with en low (nA) | 13.6 | 0.24 | 0.24 | 13.8 | |
| biasout | reference unit current (uA) | 0.207 | 0.140 | 0.141 | 0.275 | |
| biasout | largest output error against its count of units (%) | 0.53 | 0.16 | 0.41 | 0.57 | at most 3 |
| startup | start-up time, the later of supply ramp and enable (us) | 12.69 | 15.27 | 14.28 | 10.92 | at most 20 |
| startup | start-up time after enable (us) | 5.95 | 7.61 | 6.03 | 4.31 | |
| restart | bias current in the clock stop (uA) | 0.308 | 0.197 | 0.267 | 0.460 | |
| restart | clocks' restart to bias current within 10% (us) | 8.46 | 5.96 | 6.75 | 7.58 | at most 20 |
| ota_gain | ota bias current from ib2 (uA) | 3.34 | 2.24 | 2.26 | 4.42 | |
| ota_gain | dc gain at zero output (dB) | 75.0 | 74.6 | 74.5 | 76.8 | |
| ota_gain | least dc gain over +-0.25 V a side (dB) | 72.9 | 74.0 | 73.9 | 75.8 | at least 60 |
| ota_gain | ota supply current, bias output not counted (uA) | 43.4 | 28.7 | 29.1 | 57.8 | |

No block misses a row at these crossings. The start-up is slower than with the one-shot start-up
(12.69 against 10.97 us at ff_hot_low), because the kick now ends before the core reaches its final
current and the core finishes from below; the slowest, 15.27 us at ss_cold_fastpass, keeps 4.7 us
to its row.

## Blocks changed with the bias cell of unit outputs, the wider tgv and the ota biased from the bias cell (earlier run)

Run once each, on the schematic netlists of build/xschem as they stood with design/currents.json at
20 units an output (the run of this table). The ota_gain bench biases the ota from the bias cell's
own ib2 output: a 40 us transient of the bias cell on the filter's clocks gives the output mirror's
gate voltage, which is then held for the .op and .ac.

| bench | figure | ff_hot_low | ss_cold_fastpass | ff_cold_low | ff_hot_slowpass | limit |
|---|---|---|---|---|---|---|
| bias_dc | output current (uA) | 4.16 | 2.79 | 2.83 | 5.52 | |
| bias_dc | bias own current (uA) | 3.12 | 2.09 | 2.12 | 4.14 | |
| bias_dc | output ripple, peak to peak (%) | 5.13 | 6.52 | 6.02 | 6.01 | |
| bias_dc | supply current with en low (nA) | 16.5 | 0.27 | 0.27 | 16.7 | |
| biasout | reference unit current (uA) | 0.207 | 0.140 | 0.141 | 0.275 | |
| biasout | largest output error against its count of units (%) | 0.52 | 0.14 | 0.40 | 0.55 | at most 3 |
| startup | start-up time, the later of supply ramp and enable (us) | 10.97 | 13.03 | 10.60 | 9.32 | at most 20 |
| startup | start-up time after enable (us) | 4.77 | 3.82 | 4.71 | 4.00 | |
| tg | largest tg on-resistance at 0.65, 0.9, 1.15 V (ohm) | 1981 | 4017 | 1820 | 1623 | |
| tg | largest tgv on-resistance at 0.65, 0.9, 1.15 V (ohm) | 1278 | 2574 | 1176 | 1052 | |
| tg | tgv R x C, 5.1 pF through two switches at 0.9 V (ns) | 12.3 | 26.3 | 12.0 | 8.8 | at most 38 |
| tg | 3 pF through one tg, 0.5 V step to 0.1 mV (ns) | 55.8 | 70.6 | 49.3 | 45.5 | |
| ota_gain | ota bias current from ib2 (uA) | 4.17 | 2.79 | 2.83 | 5.53 | |
| ota_gain | dc gain at zero output (dB) | 75.2 | 75.3 | 75.2 | 77.0 | |
| ota_gain | least dc gain over +-0.25 V a side (dB) | 71.9 | 74.5 | 74.5 | 75.8 | at least 60 |
| ota_gain | ota supply current, bias output not counted (uA) | 54.1 | 35.8 | 36.4 | 72.1 | |

No block misses a row at these crossings. The bias start-up, which missed its 20 us row at
ff_hot_low by 0.13 us with the earlier bias cell, starts in 10.97 us there and in 10.60 us at
ff_cold_low; the project's row bias_startup_fast_low_supply (ff, 1.7 V, -40 and 85 C) was not run
in its own configuration here.

The same benches at the sign-off corners tt and ss_cold, by the same command:

| bench | figure | tt | ss_cold | limit |
|---|---|---|---|---|
| biasout | reference unit current (uA) | 0.2025 | | |
| biasout | largest output error against its count of units (%) | 0.35 | | at most 3 |
| tg | largest tgv on-resistance at 0.65, 0.9, 1.15 V (ohm) | | 2574 | |
| tg | tgv R x C, 5.1 pF through two switches at 0.9 V (ns) | | 26.3 | at most 38 |
| ota_gain | ota bias current from ib2 (uA) | 4.06 | 3.69 | |
| ota_gain | dc gain at zero output (dB) | 76.6 | 75.9 | |
| ota_gain | least dc gain over +-0.25 V a side (dB) | 75.7 | 75.0 | at least 60 |
| ota_gain | ota supply current, bias output not counted (uA) | 52.7 | 47.2 | |

The tg bench samples 0.65, 0.9 and 1.15 V only. A plain ngspice run of tg and tgv at ss_cold (ss,
1.7 V, -40 C, resistance and capacitance high), 1 mV across each closed switch at eleven points from
0.55 to 1.25 V, outside the project's benches, gives on-resistances of 1.28 to 4.02 kohm for tg and
0.82 to 2.57 kohm for tgv, the largest at 0.9 V: both conduct over the whole 0.55 to 1.25 V range.

## Blocks not changed since the earlier crossings run

These rows come from the earlier run of the same command, on the earlier bias cell (outputs of
4 um devices) with the ota biased from an ideal 4 uA source; they were not run again, nor at
ff_cold_low.

| bench | figure | ff_hot_low | ss_cold_fastpass | ff_hot_slowpass | limit |
|---|---|---|---|---|---|
| stb | least differential phase margin (deg) | 89.3 | 89.2 | 89.3 | at least 60 |
| stb | least common-mode phase margin (deg) | 90.7 | 90.7 | 90.7 | at least 60 |
| clkgen | least non-overlap (ns) | 20.1 | 24.0 | 16.0 | at least 10 |
| clkgen | least early lead (ns) | 14.3 | 16.6 | 11.3 | at least 3 |
| clkgen | static current (nA) | 11.6 | 0.08 | 15.4 | |
