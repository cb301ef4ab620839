# tapir_por trip table over the kit's process corners

Each trip table here is made by `make por-trip-table` (`sh benches/por_trip_table.sh`; plain ngspice
45, one thread a run, two runs at once, run folder build/por_trip_table/), on the **schematic** (no
layout, no extraction). Each case is benches/por_trip.sp: a slow supply triangle 0 -> 1.8 V -> 0 in
1 ms each way, with the kit's combined .lib section for the corner (fet corner; nominal resistors and
capacitors, which the MOS-only block does not use). trip_up_v: VDD where POR_N rises through VDD/2;
trip_dn_v: where it falls again; hyst_mv = trip_up_v - trip_dn_v. Window: release 1.2 to 1.55 V,
hysteresis >= 60 mV. The ramp table is made by `make por-ramp-table` (`sh benches/por_ramp_table.sh`:
plain-ngspice copies of bench por, benches/por.sp, with the same .lib sections, one thread a run,
three at once, run folder build/por_ramp_table/). The cell in the tree is the fifth cut.

## Fifth cut (design review R10: release under mismatch), kept

Runs on the **schematic**, 2026-12-22, commit 297ce53 with the fifth cut's spice/tapir_por.spice in
the working tree. It meets the R10 mismatch target (runs/por_mismatch.md), releases once inside
1.2 to 1.55 V on every ramp from 10 us to 30 ms at tt, ss, ff, sf, fs x -40, 85 C, meets the rows
startup_release and startup_once at tt, ss_cold and ff_hot, and keeps >= 60 mV of hysteresis.

### Analysis: which devices and terms set the release

**Mismatch.** The kit models mismatch as a VT shift alone, sigma = A / sqrt(WL), A = 3.4 mV um for
nfet_01v8, 5.5 for nfet_01v8_lvt, 5.9 for pfet_01v8 and 10.9 for pfet_01v8_lvt (10.9 / sqrt(4) =
5.4 mV for a 1/4 pfet_01v8_lvt unit). Each device's VT was moved by +-1 sigma alone and the release of
bench por measured; the table gives each group's share (mV of release, 1 sigma, the devices summed
in quadrature). A scratch driver in build/ (not kept) wrote bench por with the kit's continuous
models as `signoff sim` writes them, with a VT offset added to each instance (its mismatch samples
matched signoff's, seeds 1 and 2, tt, 25 C, 10 us, to the printed digit).

| group | devices | 2nd cut tt 25 C 1 ms | 2nd cut fs -40 C 10 us | 2nd cut sf 85 C 1 ms | 5th cut tt 25 C 1 ms | 5th cut sf 85 C 1 ms |
|---|---|---|---|---|---|---|
| bias mirror into vref | XBP, XPR | 21.3 | 25.5 | 19.4 | 8.9 | 9.8 |
| comparator load mirror | XP1, XP2 | 18.1 | 18.2 | 19.4 | 8.6 | 9.7 |
| comparator input, tap side | XM1 | 16.1 | 20.0 | 14.4 | 2.9 | 3.0 |
| comparator input, vref side | XM2 (16 units) | 3.9 | 4.5 | 4.0 | 3.5 | 3.4 |
| vref diode | XMR | 5.6 | 6.7 | 5.3 | 2.8 | 2.7 |
| divider units | XD1, XD2 | 5.6 | 6.2 | 5.2 | 3.0 | 2.8 |
| bias nfet stack | XBN0 to XBN3 | 2.2 | 2.5 | 1.7 | 1.5 | 1.5 |
| tail | XPT, XMB, XMT | 1.6 | 1.9 | 0.7 | 2.9 | 2.9 |
| all devices | | 33.6 | 38.6 | 32.3 | 14.2 | 15.4 |
| 30 samples (runs/por_mismatch.md) | | 31.9 (30 ms) | 52.9 | 30.3 (30 ms) | 14.7 (30 ms) | 16.0 (30 ms) |

Per mV of VT the comparator's input moved the release 3.6 mV: vref follows tap through the bias
(the bias stack's current rises steeply with tap, and the 0.5/19 diode in moderate inversion turns
each per cent of current into about 0.5 mV), so tap - vref grows only 0.28 V per V of supply. The
pfet_01v8_lvt mirrors carry the largest A of the kit, and the 1/1 input unit the smallest area.

**Process.** Each of the corner's parameter shifts applied alone to tt (release on a 1 ms ramp; the
corners' u0 and tox shifts do not reach these models):

| shift alone on tt | 2nd cut fs, -40 C | 2nd cut sf, 85 C | 5th cut fs, -40 C | 5th cut sf, 85 C |
|---|---|---|---|---|
| nfet_01v8 VT (+-27 mV): vref diode, pair, tail | +141 | -136 | +89 | -93 |
| nfet_01v8_lvt VT (+-27 mV): bias stack | -69 | +62 | -52 | +53 |
| pfet_01v8_lvt VT (-0.155, +0.149 V) | +28 | -32 | +14 | -30 |
| pfet_01v8 VT (-0.037, +0.037 V) | -2 | +2 | -1 | +1 |
| whole corner against tt (tt -> corner) | +106 (1.407 -> 1.513) | -95 (1.334 -> 1.238) | +53 (1.398 -> 1.451) | -64 (1.384 -> 1.320) |

sf, 85 C sits low and fs, -40 C high for three reasons that add: the nfet_01v8 VT corner moves vref
(the diode) twice as far as the nfet_01v8_lvt VT corner moves it back through the bias stack
(the two shift together at sf and fs), which leaves +-72 mV for 27 mV; the pfet_01v8_lvt corner
(+-0.15 V) adds +-30 mV; and the trip fell 73 mV from -40 to 85 C at tt (the ln16 PTAT term too
small), which puts the cold corner higher and the hot one lower again. Mismatch then spread each by
+-2.5 sigma of 30 to 53 mV.

### Changes from the second cut (sizing comments in spice/tapir_por.spice)

- comparator input on tap: four nfet_01v8 2/2 in series (W/L 1/4, 16 um2) for one 1/1: ratio
  1 : 64 with the 16 units on vref, which flattens the temperature slope (-73 -> -14 mV from -40
  to 85 C at tt, 1 ms ramp) and cuts the unit's share from 16 to 3 mV;
- vref diode: two nfet_01v8 1/12 in series (W/L 1/24) for 0.5/19: nearer weak inversion, vref
  follows tap less, every offset's share and the process spread shrink (fs, -40 C to sf, 85 C:
  1.451 to 1.320 V);
- bias mirror units 0.42/10 for 1/4 (same gate area, 1/6 of the W/L);
- load mirror 2/4 for 1/2;
- divider and hysteresis units 2/8 for 1/4, two hysteresis units for one (hysteresis >= 60 mV);
  XCT W = 33 for 24 (the input stack's gate added to the divider's bottom);
- XCO, an accumulation-mode pfet_01v8_lvt 1/2 from VDD to co, and the Schmitt stage's nfets at
  W = 1 (co high, read as high, before the bias is up on a fast ramp);
- the hysteresis switch XHS, still a pfet_01v8_lvt gated by y, at 0.42/4 for 0.42/0.35.

### Trip table (slow triangle), fifth cut

`sh benches/por_trip_table.sh`, 2026-12-22, commit 297ce53 with the fifth cut in the tree, schematic:

| corner | temp (C) | trip_up_v | trip_dn_v | hyst_mv |
|---|---|---|---|---|
| tt | -40 | 1.399 | 1.331 | 67 |
| tt | 85 | 1.384 | 1.282 | 102 |
| ss | -40 | 1.389 | 1.320 | 69 |
| ss | 85 | 1.353 | 1.268 | 85 |
| ff | -40 | 1.407 | 1.341 | 66 |
| ff | 85 | 1.421 | 1.292 | 128 |
| sf | -40 | 1.356 | 1.286 | 70 |
| sf | 85 | 1.320 | 1.238 | 82 |
| fs | -40 | 1.451 | 1.375 | 76 |
| fs | 85 | 1.477 | 1.328 | 150 |

Every case inside 1.2 to 1.55 V: 1.320 (sf, 85 C) to 1.477 V (fs, 85 C). Temperature moves the trip
at tt by -15 mV from -40 to 85 C (R3: +-25 mV, met); the process spread at one temperature is -43
to +52 mV around tt at -40 C and -64 to +93 mV at 85 C (R3: +-60 mV, missed at 85 C by fs).
Hysteresis 66 to 150 mV (>= 60 mV).

### Ramp table, fifth cut

`sh benches/por_ramp_table.sh`, 2026-12-22, commit 297ce53 with the fifth cut in the tree,
schematic; release_v in V, every case one release:

| corner | temp (C) | 10 us | 20 us | 26 us | 50 us | 100 us | 1 ms | 30 ms |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.418 | 1.459 | 1.454 | 1.440 | 1.426 | 1.398 | 1.394 |
| tt | 85 | 1.433 | 1.423 | 1.418 | 1.407 | 1.398 | 1.384 | 1.382 |
| ss | -40 | 1.460 | 1.419 | 1.418 | 1.412 | 1.405 | 1.389 | 1.379 |
| ss | 85 | 1.499 | 1.375 | 1.390 | 1.378 | 1.368 | 1.353 | 1.351 |
| ff | -40 | 1.475 | 1.456 | 1.448 | 1.431 | 1.420 | 1.407 | 1.405 |
| ff | 85 | 1.445 | 1.458 | 1.453 | 1.442 | 1.433 | 1.421 | 1.419 |
| sf | -40 | 1.362 | 1.390 | 1.386 | 1.378 | 1.371 | 1.356 | 1.343 |
| sf | 85 | 1.384 | 1.380 | 1.369 | 1.349 | 1.335 | 1.320 | 1.318 |
| fs | -40 | 1.478 | 1.481 | 1.477 | 1.468 | 1.462 | 1.451 | 1.449 |
| fs | 85 | 1.502 | 1.514 | 1.509 | 1.498 | 1.490 | 1.477 | 1.475 |

1.318 to 1.514 V, 36 mV from either edge. The fast ramps release later than the slow one: the 10 us
release is 19 to 148 mV above the 30 ms one (148 mV at ss, 85 C, where the bias comes up last),
more than the architecture's 40 mV response budget at 5 of the 10 cases (the second cut: -32 to
+89 mV); inside the 1.2 to 1.55 V row at every case.

### CI corners, bench por, fifth cut

`signoff sim signoff/tapir.toml por --corner tt -j 2 --out build/signoff/p5_tt` (and ss_cold,
ff_hot), 2026-12-22, commit 297ce53 with the fifth cut in the tree, schematic; the rows
startup_release and startup_once met at all twelve cases:

| corner | temp (C) | release_v 10 us | release_v 30 ms | releases | low_max_v 10 us, 30 ms | idd_ua |
|---|---|---|---|---|---|---|
| tt | -40 | 1.418 | 1.393 | 1, 1 | 0.084, 0.084 | 2.47 |
| tt | 85 | 1.433 | 1.382 | 1, 1 | 0.083, 0.035 | 2.27 |
| ss_cold | -40 | 1.434 | 1.380 | 1, 1 | 0.091, 0.118 | 1.44, 1.46 |
| ss_cold | 85 | 1.466 | 1.356 | 1, 1 | 0.066, 0.016 | 1.23 |
| ff_hot | -40 | 1.462 | 1.403 | 1, 1 | 0.076, 0.004 | 4.13 |
| ff_hot | 85 | 1.431 | 1.413 | 1, 1 | 0.144, 0.096 | 3.87 |

Supply current 1.23 to 4.13 uA after release (1.62 V at ss_cold to 1.98 V at ff_hot; 2.27 to 2.47 uA
at tt, 1.8 V), inside the architecture's 5 uA.

### Fifth cut: attempts

Scratch copies of the cell, 2026-12-22, commit 297ce53, schematic; bench por and por_trip through the
scratch driver above (the kit's continuous models as `signoff sim` writes them, one ngspice thread a
run, three at once), tt/ss/ff/sf/fs at -40 and 85 C unless named; the kept cut's figures above come
from the committed scripts.

| attempt | change | result | why dropped or changed |
|---|---|---|---|
| 1 | second cut with XM1 4 x 2/2 in series (1 : 64), load 2/8, bias mirror units 0.5/16 | tt slow release 1.52 to 1.55 V | centre 0.17 V high |
| 2 | 1 with the vref diode 0.5/12 (0.5/8, 1/19, 1/12, 2/19, 0.5/5 also tried: 1.12 to 1.33 V at tt) | tt 1 ms 1.347 to 1.384 V; sigma 11.0 mV (tt, 25 C, 1 ms, 12 samples); 10 us 1.54 V at tt, 25 C and 1.56 V at fs, -40 C | bias mirror gate on pb (80 um2) turned on late |
| 3 | 2 with bias mirror units 0.42/10, 0.5/8 or 1/8 | 10 us at tt, 25 C 1.44 to 1.49 V; sigma 13 to 14 mV | 0.42/10 kept (least gate on pb for its sigma) |
| 4 | 3 with divider units 2/8 (or 1.5/6) | sigma 10.7 mV; ramp sweep: two releases on 20 and 26 us at tt, ss, sf, fs, -40 C; 1.188 V at sf, 85 C, 26 us | the 2/8 load: its dm lagged the tail at turn-on (on the second cut alone, load 2/8 released at 1.08 to 1.22 V, twice) |
| 5 | 4 with load pfet_01v8 1/2 or 1/4 | POR_N rose at 0.63 to 0.86 V on 1 ms ramps | too little room below VDD at low supply |
| 6 | 4 with load pfet_01v8_lvt 1/4 or 1/2 | one release everywhere probed; 10 us 1.55 V at ss, -40 C; 20 to 26 us 1.45 to 1.51 V at -40 C | tap lagged on fast ramps: the input stack's 16 um2 added to the divider's bottom |
| 7 | 6 with XCT W = 30, 36, 44 | ss, -40 C 10 us 1.47, 1.42, 1.37 V; W = 44 put the 20 and 26 us releases 70 to 90 mV before the slow one | W = 33 taken |
| 8 | 6 with a pb capacitor to VSS (nfet_01v8_lvt 2/4, 4/4, 8/4) | ss, -40 C 10 us 1.50 to 1.59 V; 20 to 26 us 5 to 20 mV later | no gain |
| 9 | 7 (XCT 33) with loads 1/4, 2/4, 1/8, 2/8 | 1/8 and 2/8 released twice on 20 and 26 us (tt, ss at -40 C, sf at 85 C) | 2/4 kept: ramp sweep 1.268 to 1.488 V, one release each; sf, 85 C slow 1.268 V with 16 mV sigma (sensitivity sum) |
| 10 | 9 with the vref diode 2 x 1/12 in series (2 x 1/16: 1.48 V, 3 x 1/12: 1.55 V at tt) | ramp sweep 1.295 to 1.486 V, one release each; fs, -40 C to sf, 85 C 1.447 to 1.318 V; sensitivity sum 14.5 mV (tt, 25 C) | kept; bias units 0.42/16 and 0.42/20 on it: 10 us 1.51 to 1.57 V at ss and fs, -40 C |
| 11 | 10, 30 samples (scratch) | tt, -40 C, 10 us: sample 19 rose at 0.743 V and twice (co at 0.64 VDD before the bias is up) | XCO 1/2 added: that sample 1.404 V, one release; (2/2: 1.442 V) |
| 12 | 11, trip table | hysteresis 46 to 69 mV | second hysteresis unit: 65 to 104 mV |
| 13 | 12, `sh benches/por_mismatch.sh` | tt, 25 C, 10 us: sample 24 rose at 0.538 V, twice; tt, 85 C, 30 ms: sample 10 fell about 3 us after release and rose again 4.5 us after it | XHS 0.42/4 (the kick of the switch, with two units, reached co) and Schmitt nfets W = 1 (co at 0.77 VDD at VDD 0.4 to 0.6 V was read low): the kept cut, 30 samples in all eight cases inside 1.225 to 1.525 V |

Not run with the fifth cut: the response to a supply step (R3's 0.2 us). Run afterwards on the
kept cut: the brown-out bench (runs/brownout.md, commit 5defbda: release 1.400 to 1.415 V, no hang,
1 LSB at 1.62 V), bench por at the crossings (runs/por.txt) and the whole-circuit rows
startup_release, startup_once and startup_first_conversion (CI run of commit c7cfe16, README).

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

Its trip table below was made by `make por-trip-table` on 2026-12-22, commit b107156 with the third
cut's spice/tapir_por.spice in the tree at the time.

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

## Second cut (bias from an nfet stack on tap), kept until the fifth cut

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
