# tapir_por trip table over the kit's process corners

Made by `sh benches/por_trip_table.sh` (plain ngspice 45, one thread a run, two runs at once, run
folder build/por_trip_table/) on 2026-12-22, on the **schematic** spice/tapir_por.spice (no layout,
no extraction). Each case is benches/por_trip.sp: a slow supply triangle 0 -> 1.8 V -> 0 in 1 ms
each way, with the kit's combined .lib section for the corner (fet corner; nominal resistors and
capacitors, which the MOS-only block does not use). trip_up_v: VDD where POR_N rises through VDD/2;
trip_dn_v: where it falls again; hyst_mv = trip_up_v - trip_dn_v. Window: release 1.2 to 1.55 V,
hysteresis >= 60 mV.

## Second cut (bias from an nfet stack on tap), as committed

| corner | temp (C) | trip_up_v | trip_dn_v | hyst_mv |
|---|---|---|---|---|
| tt | -40 | 1.406 | 1.336 | 71 |
| tt | 85 | 1.334 | 1.245 | 89 |
| ss | -40 | 1.406 | 1.333 | 72 |
| ss | 85 | 1.333 | 1.255 | 77 |
| ff | -40 | 1.405 | 1.332 | 73 |
| ff | 85 | 1.320 | 1.235 | 85 |
| sf | -40 | 1.326 | 1.239 | 88 |
| sf | 85 | 1.238 | 1.160 | 78 |
| fs | -40 | 1.512 | 1.425 | 87 |
| fs | 85 | 1.422 | 1.337 | 85 |

Every case inside 1.2 to 1.55 V; nearest the edges: sf, 85 C (38 mV above 1.2 V) and fs, -40 C
(38 mV below 1.55 V). Temperature moves the trip by -72 to -90 mV from -40 to 85 C, more than the
design review's ±25 mV target (R3); the process spread at one temperature is -96 to +106 mV around tt (sf, fs).

## First cut (bias from pfet_01v8_lvt sources with gate at VSS), for comparison

From the one-off script that preceded benches/por_trip_table.sh (same bench, same .lib sections,
sf and fs also at 25 C), before the change:

| corner | temp (C) | trip_up_v | trip_dn_v | hyst_mv |
|---|---|---|---|---|
| tt | -40 | 1.366 | 1.266 | 100 |
| tt | 85 | 1.384 | 1.236 | 147 |
| ss | -40 | 1.342 | 1.238 | 103 |
| ss | 85 | 1.363 | 1.244 | 120 |
| ff | -40 | 1.376 | 1.270 | 106 |
| ff | 85 | 1.361 | 1.219 | 142 |
| sf | -40 | 1.088 | 0.881 | 207 |
| sf | 25 | 1.105 | 1.002 | 103 |
| sf | 85 | 1.140 | 1.033 | 107 |
| fs | -40 | 1.653 | 1.478 | 175 |
| fs | 25 | 1.640 | 1.427 | 212 |
| fs | 85 | 1.597 | 1.412 | 185 |

## Intermediate attempts (partial corner sets, scratch decks, same bench)

trip_up_v in V; "none" = POR_N did not rise below 1.8 V.

| attempt | bias | tt -40 | tt 85 | sf -40 | sf 85 | fs -40 | fs 85 | why dropped |
|---|---|---|---|---|---|---|---|---|
| 1 | 6 x nfet_01v8 0.42/20 in series, gate at VDD; vref 0.42/20 | 1.421 | 1.350 | 1.326 | 1.234 | 1.552 | 1.439 | -0.7 mV/K; fs, -40 C at 1.552 V |
| 2 | 2 x nfet_01v8 0.42/20 on tap; vref 2 units, 0.42/40 | 0.940 (false) | 1.541 | 1.412 | 1.471 | 0.921 (false) | 1.638 | tail before vref at bias turn-on: false release near 0.93 V |
| 3 | 2 x nfet_01v8 0.5/20 on tap; vref 4 units, 0.5/18 | 1.358 | 1.387 | 1.328 | 1.344 | 1.453 | 1.473 | met the table; 10 us release 1.45 to 1.62 V (bias on late) |
| 4 (kept) | 4 x nfet_01v8_lvt 0.5/20 on tap; vref 4 units, 0.5/19 | 1.406 | 1.334 | 1.326 | 1.238 | 1.512 | 1.422 | - |

Also tried and dropped before these: a self-biased nfet current reference (beta multiplier with a
triode nfet as resistor, start-up by a weak pull-up and a kick device). With the resistor's gate on
the reference's own gate line it has no defined current (the equations reduce to a ratio condition);
with the resistor's gate on a second diode it wants more headroom than VDD = 1.35 V leaves at -40 C and stayed in its start-up
state at VDD = 1.35 V (sf and fs, -40 C).

## CI corners, bench por (for reference)

`signoff sim build/dev/helperA.toml por --corner tt,ss_cold,ff_hot --at temp=-40,85 --at tramp=10u,30m -j 2`
(schematic; not a sign-off):

| corner | temp (C) | release_v 10 us | release_v 30 ms | releases | low_max_v | idd_ua |
|---|---|---|---|---|---|---|
| tt | -40 | 1.372 | 1.403 | 1, 1 | 0.105, 0.074 | 2.46 |
| tt | 85 | 1.336 | 1.333 | 1, 1 | 0.086, 0.035 | 2.32 |
| ss_cold | -40 | 1.389 | 1.403 | 1, 1 | 0.114, 0.104 | 1.39, 1.42 |
| ss_cold | 85 | 1.391 | 1.332 | 1, 1 | 0.073, 0.016 | 1.24 |
| ff_hot | -40 | 1.420 | 1.399 | 1, 1 | 0.096, 0.004 | 4.16 |
| ff_hot | 85 | 1.294 | 1.319 | 1, 1 | 0.145, 0.096 | 3.99 |

The 10 us release differs from the 30 ms one by -31 to +58 mV (+58 mV at ss_cold, 85 C), more than
the architecture's 40 mV response budget at that one corner, inside the 1.2 to 1.55 V row.
