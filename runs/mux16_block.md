# tapir_mux16: the block's budgets and Ron, schematic and extracted (architecture 10.2)

Runs of 2026-12-23, 06:15 to 06:16 UTC, on commit 6e627b4 (a clean tree), from the
project's root, one ngspice thread a run:

    python3 layout/tapir_mux16.py       # build/gds/tapir_mux16.gds, 148.9 x 26.5 um
    signoff sim signoff/mux16.toml mux16_block --corner C -j 1 --out build/runs_mux16/mux16_block_C_ext
    signoff sim signoff/mux16.toml mux16_block --corner C --schematic -j 1 --out build/runs_mux16/mux16_block_C_sch
    signoff sim signoff/mux16.toml mux16_ron --corner C -j 1 --out build/runs_mux16/mux16_ron_C_ext
    signoff sim signoff/mux16.toml mux16_ron --corner C --schematic -j 1 --out build/runs_mux16/mux16_ron_C_sch

for C in tt, ss_cold, ff_hot, ff_low_hot (the specification's corners). "Extracted" is
Magic's capacitance-only extraction of the drawn layout (signoff's pex, 244 devices: each
TG's two fingers apart); "schematic" is spice/tapir_mux16.spice. Both on the kit's models.

## mux16_block (channel 5 selected; figures as the bench prints them)

| corner | view | Ron 0 V (ohm) | Ron 0.95 V (ohm) | Ron max, 0 to 0.95 V (ohm) | leakage into IN5 (nA) | idle, EN high / low (nA) | C_OUT (fF) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 135.5 | 380.2 | 380.2 | 0.135 | 2.97 / 2.50 | 141.2 |
| tt | extracted | 136.0 | 387.9 | 387.9 | 0.160 | 3.01 / 2.54 | 206.5 |
| ss_cold | schematic | 118.5 | 1047.5 | 1203.3 | 0.028 | 0.140 / 0.140 | 149.3 |
| ss_cold | extracted | 120.7 | 1059.5 | 1227.2 | 0.055 | 0.177 / 0.177 | 214.6 |
| ff_hot | schematic | 149.2 | 249.8 | 249.8 | 5.05 | 565.4 / 513.0 | 135.0 |
| ff_hot | extracted | 147.2 | 252.1 | 252.1 | 4.85 | 565.4 / 513.1 | 200.2 |
| ff_low_hot | schematic | 172.8 | 505.5 | 505.5 | 5.05 | 290.3 / 258.5 | 139.9 |
| ff_low_hot | extracted | 172.5 | 511.0 | 511.0 | 4.84 | 290.3 / 258.5 | 205.1 |

Against the budgets of architecture 10.2:
- Ron at most 2 kohm from 0 to 0.95 V: met at every corner on both views; the least
  margin is ss_cold, 1227 ohm extracted (at mid-range, where neither gate is strong).
- Leakage of the 15 off gates into a selected input at most 10 nA at ff, 85 C, 1.98 V
  (ff_hot): 4.85 nA extracted, 5.05 nA schematic. Met.
- Idle current: no static path by design. What flows is the devices' off-state leakage,
  565 nA at ff_hot with EN high (0.18 to 3.0 nA at ss_cold and tt).
- C_OUT at most 200 fF: **not met on the extraction**, 200.2 to 214.6 fF (ff_hot to
  ss_cold), against 135.0 to 149.3 fF on the schematic. Open (see below).

## mux16_ron (every channel in turn, Ron at 0.95 V; the row ron_0v95)

| corner | schematic: largest / smallest (ohm) | extracted: largest / smallest (ohm) |
|---|---|---|
| tt | 380.15 / 380.15 | 387.86 / 387.86 |
| ss_cold | 1047.5 / 1047.5 | 1059.5 / 1059.5 |
| ff_hot | 249.79 / 249.79 | 252.06 / 252.06 |
| ff_low_hot | 505.51 / 505.51 | 510.98 / 510.98 |

The sixteen channels agree to the printed digits: the extraction holds no wire
resistance (parasitics "c"), and every slice is drawn alike. Row limit 2000 ohm: met.

## The capacitance on OUT

The extraction adds 65.6 fF of wiring capacitance to OUT (build/extracted/tapir_mux16.spice,
summed by neighbour): 38.4 fF to the sixteen inputs, 9.7 fF to the slices' ENB and 8.9 fF
to their EN lines, 4.3 fF to VSS and 4.2 fF to VDD. Nearly all of it lies inside the
transmission gates: OUT's middle drain strip (metal 1 and li over 5 and 8 um fingers) beside
the source strips and the gates. The first drawing, with the outer source ends at the
least 0.29 um and a VDD line beside OUT, gave 79.6 fF (49.1 to the inputs, 10.7 to VDD)
and C_OUT 214 to 229 fF; doc/failures.md has what was tried. The remaining excess over the
budget comes with the TG's drawn sizes (10/0.35 and 16/0.35 um in two fingers), which are
the schematic's.

## Sign-off of the block

    make layout
    signoff run signoff/mux16.toml -j 2

2026-12-23 06:18:50 UTC, on commit 099aade (a clean tree; 16 s): SIGNOFF PASS. drc
(KLayout and Magic drc(full)): no violation; lvs: 212 devices and 24 ports match; area
3951.8 um2; pex passed (capacitance only); row ron_0v95 met at the four corners, 252.06
to 1059.5 ohm (ss_cold the worst); faults, each rerun at every corner: tg_well_untapped_lvs
caught by lvs (channel 11's pfet body on a net of its own, well@(118.8,1.12)),
pfet_off_out_ron caught by ron_0v95 (the largest is channel 12 at every corner: 27632 ohm
at ss_cold, 2842 at ff_low_hot, 791.6 at tt, 411.2 at ff_hot; two corners over 2000).
