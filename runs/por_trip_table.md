# tapir_por trip table over the kit's process corners

Made by `make por-trip-table` (`sh benches/por_trip_table.sh`; plain ngspice 45, one thread a run,
two runs at once, run folder build/por_trip_table/) on 2026-12-22, commit b107156 with the third
cut's spice/tapir_por.spice in the tree at the time (the cut was not kept: the tree holds the second
cut again, whose table is below), on the **schematic** (no layout, no extraction). Each case is
benches/por_trip.sp: a slow supply triangle 0 -> 1.8 V -> 0 in 1 ms each way, with the kit's combined
.lib section for the corner (fet corner; nominal resistors and capacitors, which the MOS-only block
does not use). trip_up_v: VDD where POR_N rises through VDD/2; trip_dn_v: where it falls again;
hyst_mv = trip_up_v - trip_dn_v. Window: release 1.2 to 1.55 V, hysteresis >= 60 mV.

## Fourth cut (design review R10 and R3: vref that follows every ramp): tried, not kept

Started from the third cut, with less gate on vref: the vref diode as two nfet_01v8 1/10 in series
(W/L 1/20 as before, 20 um2 for 72 um2; vref then carries 36 um2 of gate for 88 um2) and XCV
3.5/5 for 8/5, in proportion. Runs on the **schematic**, 2026-12-22, commit 6c2b976 with the
attempt's cell in the tree or as a scratch copy; the release figures of bench por (release_v,
releases), in plain ngspice 45 (a copy of bench por's ramp and load with the kit's .lib section for
the corner, one thread a run, three at once) unless named.

| attempt | change from the third cut | result | why dropped |
|---|---|---|---|
| 1 | vref diode 2 x 1/10, XCV 3.5/5 | `signoff sim signoff/tapir.toml por --corner tt --at tramp=10u,20u,50u,1m,30m --at temp=25 -j 3 --out build/signoff/h4_a1`: 1.401, 1.250, 1.411, 1.395, 1.393 V, one release each, idd_ua 2.23; 26 us (plain): 1.421 V | 20 us release still 143 mV below the 30 ms one |
| 2 | attempt 1 with XCV 2/5 or 5/5 | tt, 25 C, 20 us: 1.248 and 1.254 V; XCV 2/5 released twice on 26 us (1.200 V) | the push from VDD is not what is missing on 20 us |
| 3 | attempt 1 without XCB | tt, 25 C: 1.466 (10 us), 1.293 (20 us), 1.238 V (26 us) | early on 20 to 26 us, late on 10 us |
| 4 | attempt 1 with three bias nfets for four (1.33 x the bias) | tt, 25 C: 1.295 V and two releases (10 us), 1.51 to 1.53 V on the rest | centre moved 0.12 V up, chatter on 10 us |
| 5 | attempt 1 with XCB 8/4 for 4/4 (pb held down longer, more bias current early in the ramp) | tt, 25 C: 1.330 to 1.440 V, one release each on 10, 20, 26, 50 us, 30 ms; over tt/ss/ff/sf/fs x -40, 85 C on 10, 20, 26, 50, 100 us, 1 ms and 30 ms: table below | two releases at ss, -40 C (20, 26 us) and sf, -40 C (20, 26 us) and sf, 85 C (20 us, first at 1.150 V); fs releases 1.505 to 1.604 V |

Attempt 5 (release_v in V, two releases marked (2)):

| corner | temp (C) | 10 us | 20 us | 26 us | 50 us | 100 us | 1 ms | 30 ms |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.382 | 1.516 | 1.505 | 1.480 | 1.458 | 1.429 | 1.426 |
| tt | 85 | 1.478 | 1.451 | 1.442 | 1.425 | 1.413 | 1.402 | 1.400 |
| ss | -40 | 1.437 | 1.310 (2) | 1.267 (2) | 1.499 | 1.485 | 1.440 | 1.425 |
| ss | 85 | 1.350 | 1.440 | 1.430 | 1.412 | 1.400 | 1.387 | 1.385 |
| ff | -40 | 1.323 | 1.471 | 1.461 | 1.444 | 1.435 | 1.425 | 1.424 |
| ff | 85 | 1.498 | 1.466 | 1.458 | 1.442 | 1.432 | 1.421 | 1.421 |
| sf | -40 | 1.367 | 1.240 (2) | 1.200 (2) | 1.431 | 1.424 | 1.403 | 1.355 |
| sf | 85 | 1.290 | 1.150 (2) | 1.367 | 1.343 | 1.328 | 1.317 | 1.316 |
| fs | -40 | 1.564 | 1.541 | 1.534 | 1.522 | 1.514 | 1.507 | 1.505 |
| fs | 85 | 1.604 | 1.567 | 1.557 | 1.539 | 1.527 | 1.515 | 1.514 |

Two findings. The vref diode of 1/10 units (W = 1 for 1.9) raised the slow (30 ms) release by
about 35 mV at tt, -40 C and put fs at 1.50 to 1.51 V: the diode's L must be re-centred (shorter)
with any change of its width. And the early release on 20 to 26 us ramps is not only vref's lag:
on a 20 us ramp at tt, 25 C (attempt 1, scratch probe of the internal nodes) vref lagged its
30 ms value by 42 mV at VDD = 1.2 V and tap by 27 mV, and the pair released with tap - vref =
0.144 V, where on the 30 ms ramp it had not released at 0.180 V; the pair's threshold in moderate inversion moves
with the tail and load-mirror currents while they settle, which less gate on vref does not fix.
Not run with the fourth cut: the signoff ramp sweep at ss_cold and ff_hot and on
benches/por_mismatch.toml, the mismatch samples (benches/por_mismatch.sh), the slow triangle
(trip table, hysteresis); attempts 2 to 5 were not checked for the supply current.

## Third cut (design review R10: larger matched devices, 1 : 64 pair): tried, not kept

It met the R10 mismatch target (runs/por_mismatch.md, third-cut section) and the start-up rows at the
CI corners, but on supply ramps between the specification's two it released early and chattered
(bench por with tramp = 20u, 50u and 200u, `signoff sim benches/design.toml por --corner tt --at
tramp=10u,20u,26u,50u,100u,1m -j 2` and plain-ngspice copies at tt, sf, fs x -40, 85 C, 2026-12-22,
schematic): release 1.18 to 1.51 V on 20 us, 1.02 to 1.49 V with two releases at tt, sf, -40 C and
sf, 85 C on 50 us, 1.29 to 1.47 V on 200 us; tt, 25 C: 1.245 V (20 us), 1.195 V (26 us), 1.085 V
and two releases (50 us). Its vref node carries 88 um2 of gate (the second cut's 26 um2): on a 10 us
ramp the capacitor from VDD carries it, on a 30 ms ramp the 0.15 uA bias does, and between the two
neither does, so vref lags and the pair releases early. The second cut, on the same ramps at the same
cases: 1.24 to 1.52 V, one release each. The whole-circuit brownout bench (20 us ramp) showed it
first: POR_N rose at 1.17 V and twice (runs/brownout.md, third-cut section).


| corner | temp (C) | trip_up_v | trip_dn_v | hyst_mv |
|---|---|---|---|---|
| tt | -40 | 1.394 | 1.329 | 65 |
| tt | 85 | 1.359 | 1.259 | 100 |
| ss | -40 | 1.392 | 1.324 | 67 |
| ss | 85 | 1.336 | 1.254 | 83 |
| ff | -40 | 1.398 | 1.332 | 66 |
| ff | 85 | 1.389 | 1.264 | 125 |
| sf | -40 | 1.379 | 1.272 | 108 |
| sf | 85 | 1.287 | 1.208 | 79 |
| fs | -40 | 1.458 | 1.382 | 75 |
| fs | 85 | 1.461 | 1.314 | 147 |

Every case inside 1.2 to 1.55 V; nearest the edges: sf, 85 C (87 mV above 1.2 V) and fs, 85 C
(89 mV below 1.55 V). Temperature moves the trip at tt by -35 mV from -40 to 85 C (the design
review's R3 target is +-25 mV, a 50 mV span: met); the process spread at one temperature is
-15 to +64 mV around tt at -40 C and -72 to +102 mV at 85 C (R3 target +-60 mV: met at -40 C,
missed at 85 C by sf and fs). Hysteresis 65 to 147 mV (>= 60 mV).

CI corners, bench por (`signoff sim signoff/tapir.toml por --corner tt -j 2 --out
build/signoff/h1_por_tt`, and ss_cold, ff_hot; schematic; the rows startup_release and
startup_once, met at all twelve cases):

| corner | temp (C) | release_v 10 us | release_v 30 ms | releases | low_max_v 10 us, 30 ms | idd_ua |
|---|---|---|---|---|---|---|
| tt | -40 | 1.432 | 1.390 | 1, 1 | 0.077, 0.077 | 2.48 |
| tt | 85 | 1.348 | 1.358 | 1, 1 | 0.045, 0.000 | 2.29 |
| ss_cold | -40 | 1.363 | 1.385 | 1, 1 | 0.083, 0.114 | 1.40, 1.46 |
| ss_cold | 85 | 1.408 | 1.337 | 1, 1 | 0.053, 0.000 | 1.24 |
| ff_hot | -40 | 1.391 | 1.392 | 1, 1 | 0.070, 0.003 | 4.16 |
| ff_hot | 85 | 1.284 | 1.385 | 1, 1 | 0.033, 0.000 | 3.88 |

The 10 us release differs from the 30 ms one by -101 to +71 mV (-101 mV at ff_hot, 85 C), more
than the architecture's 40 mV response budget; inside the 1.2 to 1.55 V row at every case.

## Third cut: attempts (scratch copies of the cell in build/, same benches por and por_trip in plain ngspice 45, tt/ss/ff/sf/fs at -40 and 85 C, 2026-12-22, schematic)

| attempt | change from the second cut | result | why dropped |
|---|---|---|---|
| 1 | larger units only: pair 2/2 or 4/2, load 4/8, bias mirror 2/8, divider 2/8 | slow triangle: POR_N rose at 0.60 to 0.87 V at tt, ss, sf, fs, -40 C | the tail came up with the bias before vref; mismatch sigma 17 to 25 mV at tt, 25 C (12 samples) |
| 2 | tail from vref, output on M2's side, a guard holding co until vref passes VT, 4/2 pair, 4/16 bias mirror | slow triangle 1.26 to 1.39 V, sigma 9.5 mV at tt, 25 C (16 samples) | 10 us release 1.8 V (after the ramp) at every corner: 0.15 uA could not charge the larger gates in time |
| 3 | attempt 2 with start-up currents into vref and the tail while the guard held | 10 us release 1.12 to 1.65 V | the guard's threshold (a VT against a pfet_01v8_lvt pull-up) moved with the pfet corner |
| 4 | second cut's topology; vref diode 2 x 1.9/19; divider 2/8; M1 4 x 1/1 in series against 16 x 1/1 (1 : 64); load and bias mirror units 2 x 1/4 in series; pb capacitor to VSS; XCV 8/5; two hysteresis units through XHS 0.42/4; XI2p L = 1 | tables above; runs/por_mismatch.md | release below 1.2 V and chatter on 20 to 50 us ramps (above) |

With attempt 4 also, the design review's R3 targets missed: the
process spread at 85 C (-72 to +102 mV against +-60 mV, table above) and the response to a
1.2 -> 1.5 V supply step in 10 ns (0.07 to 0.73 us against 0.2 us; scratch step deck, plain
ngspice, tt/ss/ff/sf/fs at -40 and 85 C: 0.41 and 0.73 us at fs, 0.33 and 0.38 us at tt and ff,
85 C), which shows as the 10 us release's -101 to +71 mV from the 30 ms one.

## Second cut (bias from an nfet stack on tap), as committed and kept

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

## Second cut: intermediate attempts (partial corner sets, scratch decks, same bench)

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

## Second cut: CI corners, bench por (for reference)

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
