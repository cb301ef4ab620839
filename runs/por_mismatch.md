# tapir_por release under mismatch (design review R10)

Made by `make por-mismatch` (sh benches/por_mismatch.sh) on 2026-12-22, commit
297ce53 (with the working tree's spice/tapir_por.spice: the fifth cut), on the **schematic**
spice/tapir_por.spice (no layout, no extraction): bench por of benches/por_mismatch.toml, 30 fixed-seed
mismatch samples a case (signoff sim ... --samples 30, seeds 1 to 30), one ngspice thread a run.
Each case: `signoff sim benches/por_mismatch.toml por --corner C --at temp=T --at tramp=R --samples 30 -j 2`.
release_v: VDD where POR_N first rises through VDD/2; once: samples with releases = 1;
outside: samples outside 1.225 to 1.525 V (25 mV inside the specification's 1.2 to 1.55 V).

| corner | temp (C) | ramp | samples | mean release_v | sigma | least | greatest | once | outside |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 10u | 30 | 1.4193 | 0.0051 | 1.4093 | 1.4325 | 30 | 0 |
| tt | -40 | 30m | 30 | 1.3899 | 0.0146 | 1.3530 | 1.4197 | 30 | 0 |
| tt | 25 | 10u | 30 | 1.4334 | 0.0046 | 1.4246 | 1.4426 | 30 | 0 |
| tt | 25 | 30m | 30 | 1.3696 | 0.0147 | 1.3329 | 1.3997 | 30 | 0 |
| tt | 85 | 10u | 30 | 1.4336 | 0.0052 | 1.4214 | 1.4417 | 30 | 0 |
| tt | 85 | 30m | 30 | 1.3777 | 0.0155 | 1.3395 | 1.4092 | 30 | 0 |
| fs | -40 | 10u | 30 | 1.4784 | 0.0053 | 1.4678 | 1.4903 | 30 | 0 |
| sf | 85 | 30m | 30 | 1.3137 | 0.0160 | 1.2741 | 1.3463 | 30 | 0 |

The fifth cut (runs/por_trip_table.md, fifth-cut section) meets the target in every case: every
sample released once, 1.274 to 1.490 V (least at sf, 85 C, 30 ms; greatest at fs, -40 C, 10 us).
Release sigma 4.6 to 5.3 mV on the 10 us ramp (where the bias's turn-on sets the release) and 14.6
to 16.0 mV on the 30 ms ramp; the second cut's were 8.6 to 52.9 and 30.3 to 33.6 mV (below).

## Second cut (kept until the fifth cut)

Made by `make por-mismatch` (sh benches/por_mismatch.sh) on 2026-12-22, commit
b107156 (with the working tree's spice/tapir_por.spice: the second cut, as committed), on the **schematic**
spice/tapir_por.spice (no layout, no extraction): bench por of benches/por_mismatch.toml, 30 fixed-seed
mismatch samples a case (signoff sim ... --samples 30, seeds 1 to 30), one ngspice thread a run.
Each case: `signoff sim benches/por_mismatch.toml por --corner C --at temp=T --at tramp=R --samples 30 -j 2`.
release_v: VDD where POR_N first rises through VDD/2; once: samples with releases = 1;
outside: samples outside 1.225 to 1.525 V (25 mV inside the specification's 1.2 to 1.55 V).

| corner | temp (C) | ramp | samples | mean release_v | sigma | least | greatest | once | outside |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 10u | 30 | 1.3927 | 0.0436 | 1.3490 | 1.5023 | 30 | 0 |
| tt | -40 | 30m | 30 | 1.3995 | 0.0336 | 1.3160 | 1.4686 | 30 | 0 |
| tt | 25 | 10u | 30 | 1.3669 | 0.0086 | 1.3490 | 1.3841 | 30 | 0 |
| tt | 25 | 30m | 30 | 1.3435 | 0.0319 | 1.2634 | 1.4097 | 30 | 0 |
| tt | 85 | 10u | 30 | 1.3377 | 0.0106 | 1.3143 | 1.3620 | 30 | 0 |
| tt | 85 | 30m | 30 | 1.3310 | 0.0311 | 1.2541 | 1.3952 | 30 | 0 |
| fs | -40 | 10u | 30 | 1.5096 | 0.0529 | 1.3995 | 1.5897 | 30 | 15 |
| sf | 85 | 30m | 30 | 1.2350 | 0.0303 | 1.1620 | 1.2999 | 30 | 11 |

The second cut misses the target: at fs, -40 C on the 10 us ramp 15 of 30 samples
release above 1.525 V (the greatest at 1.590 V, above the specification's 1.55 V), and at sf, 85 C on
the 30 ms ramp 11 of 30 below 1.225 V (the least at 1.162 V, below 1.2 V). Every sample released once.

## Third cut: tried, not kept

The same script on the third cut (runs/por_trip_table.md, third-cut section and attempts), same date,
commit b107156 with that cut's spice/tapir_por.spice in the tree, schematic. It met the target in
every case, but released early and chattered on 20 to 50 us ramps and was not kept.

| corner | temp (C) | ramp | samples | mean release_v | sigma | least | greatest | once | outside |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 10u | 30 | 1.4320 | 0.0080 | 1.3941 | 1.4402 | 30 | 0 |
| tt | -40 | 30m | 30 | 1.3897 | 0.0160 | 1.3597 | 1.4422 | 30 | 0 |
| tt | 25 | 10u | 30 | 1.3990 | 0.0045 | 1.3913 | 1.4082 | 30 | 0 |
| tt | 25 | 30m | 30 | 1.3543 | 0.0162 | 1.3237 | 1.4071 | 30 | 0 |
| tt | 85 | 10u | 30 | 1.3497 | 0.0060 | 1.3381 | 1.3636 | 30 | 0 |
| tt | 85 | 30m | 30 | 1.3567 | 0.0164 | 1.3254 | 1.4097 | 30 | 0 |
| fs | -40 | 10u | 30 | 1.4372 | 0.0047 | 1.4280 | 1.4477 | 30 | 0 |
| sf | 85 | 30m | 30 | 1.2843 | 0.0157 | 1.2535 | 1.3350 | 30 | 0 |
