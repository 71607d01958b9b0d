# Block benches at the crossings

Each block's shortest bench was run once on the schematic at three crossings of the specification's
ranges, outside CI, with `signoff sim benches/crossings.toml BENCH --corner CORNER`. The corners
are fast transistors and passives at 85 C on the low supply (ff_hot_low: ff, 1.7 V, 85 C, low
resistance and capacitance), slow transistors with fast passives (ss_cold_fastpass: ss, 1.7 V,
-40 C, low resistance and capacitance) and fast transistors with slow passives (ff_hot_slowpass:
ff, 1.9 V, 85 C, high resistance and capacitance).

| bench | figure | ff_hot_low | ss_cold_fastpass | ff_hot_slowpass | target |
|---|---|---|---|---|---|
| ota_gain | gain over +-0.25 V a side (dB) | 72.2 | 75.1 | 75.8 | at least 60 |
| stb | least differential phase margin (deg) | 89.3 | 89.2 | 89.3 | at least 60 |
| stb | least common-mode phase margin (deg) | 90.7 | 90.7 | 90.7 | at least 60 |
| bias_dc | output current (uA) | 3.54 | 2.53 | 4.77 | 4 at tt |
| bias_dc | bias own current (uA) | 0.52 | 0.34 | 0.69 | at most 15 |
| bias_dc | leakage with en low (nA) | 6.5 | 0.05 | 6.6 | |
| startup | start-up time (us) | 20.13 | 17.21 | 19.24 | at most 20 |
| tg | largest tg on-resistance (ohm) | 1981 | 4017 | 1623 | |
| tg | largest tgv on-resistance (ohm) | 4092 | 8871 | 3359 | |
| clkgen | least non-overlap (ns) | 20.1 | 24.0 | 16.0 | at least 10 |
| clkgen | least early lead (ns) | 14.3 | 16.6 | 11.3 | at least 3 |
| clkgen | static current (nA) | 11.6 | 0.08 | 15.4 | |

The bias start-up misses its 20 us row at ff_hot_low, by 0.13 us, on the 10 us supply ramp; the
enable case starts in 11.4 us there. The case is kept as the row bias_startup_fast_low_supply of
the project's configuration and stands in signoff/pending.
