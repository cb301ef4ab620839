# Crossings (architecture section 6; design review R1)

`make crossings` on 2026-12-22: block benches of benches/design.toml at commit adc466b,
the whole-channel convert at commit 3dc4e04 (same blocks), and bench por again at commit
5defbda with the kept (fifth) cut of tapir_por, all on the **schematic**
(benches/design.toml gives no layout: the DAC core is its schematic here, with no
extraction). Each bench's own lines, with the command, are in runs/BENCH.txt under the
heading of that date and commit. Crossings: ss_hot (ss, 1.62 V, 85 C, passives high),
ff_low_hot (ff, 1.62 V, 85 C, low), ff_cold (ff, 1.98 V, -40 C, low), sf and fs (1.8 V,
25 C, typical passives), ss_lowpass (ss, 1.62 V, -40 C, low), ff_highpass (ff, 1.98 V,
85 C, high).

| bench | target | worst at the crossings | where | verdict |
|---|---|---|---|---|
| mux_ron (runs/mux_ron.txt) | Ron <= 2 kohm, 0 to 0.95 V | 1203 ohm (at 0.9 V) | ss_lowpass | met |
| refbuf_loop (runs/refbuf_loop.txt) | DC loop gain >= 80 dB, phase margin >= 55 deg (row loaded_reference) | 84.1 dB (ff_highpass), 63.6 deg (ff_cold) | | met |
| por, 10 us and 30 ms ramps (runs/por.txt, second section: the kept reset, commit 5defbda) | one release, 1.2 to 1.55 V | 1.322 V (sf, 30 ms), 1.4916 V (fs, 10 us); one release in all 14 | sf, fs | met |
| cdac_comp (runs/cdac_comp.txt) | every decision right at vin = 0.4003 V (each trial >= 0.45 LSB from VIN) | 1 decision wrong at ff_low_hot and at fs; top-plate reset pedestal 0.96 LSB (ff_low_hot), +0.51 (fs), -0.52 (sf) | ff_low_hot, fs | see below |
| cdac_droop, bits 0 and 1 (runs/cdac_droop.txt) | R1: hold-node droop at ff, 85 C | 1.85 LSB (ff_low_hot, bits 0), 0.45 LSB (ff_low_hot, bits 1), 1.36 LSB (ff_highpass, bits 0) | ff_low_hot | recorded; whole-channel rows met (below) |
| convert (runs/convert.txt) | voltage_reading: at most 2 LSB | 1 LSB at ff_low_hot and at fs (100 kS/s) | | met |

cdac_comp at ff_low_hot and fs: the one wrong decision is the last trial (0.45 LSB from
VIN) against a top-plate reset pedestal of +0.96 and +0.51 LSB (at tt, ss_cold and
ff_hot it is -0.04, -0.18 and +0.08 LSB). The pedestal (TOP - VREFB once the
top-plate reset has opened, as the bench measures it) holds the reset switches' charge
injection and clock feedthrough, which the bench does not separate; its sign follows
the skew of the nfet and pfet halves (-0.52 LSB at sf, +0.51 at fs). It is a fixed offset at the input, in every code alike, so the
whole channel was run there: convert reads every channel within 1 LSB at ff_low_hot and
at fs (codes one below the ideal on six of eight channels). Kept as it is; the offset's
share is inside the offset row's 8 LSB.

Hold-node droop: the reset switch's leakage is 0.006 LSB (doc/failures.md, hold-node
droop); the drift of up to 1.85 LSB over 6.9 us with every bit at 0 is the comparator's
input settling after a 0.44 V step, which in a conversion exists only during the first
trials. The whole-channel conversion at ff_low_hot (1 LSB) holds it.

The reset changed after the first pass (its fifth cut): only bench por was run again at the
crossings; mux_ron, refbuf_loop, cdac_comp, cdac_droop and convert hold no tapir_por, except
convert, whose two crossing runs had the second cut (its release only starts the logic).
The first pass of por (second cut) released at 1.254 to 1.466 V, once in all 14 cases.

Not run at the crossings: offset under mismatch, ratiometric, powerup, the 200 kS/s
stretch and the brown-out bench; the extracted DAC core (it stands in the CI corners'
whole-circuit benches).
