# tapir_mux16: the block's budgets and Ron, schematic and extracted (architecture 10.2)

Runs of 2026-12-23, 07:27 UTC, on the tree committed as 62173f4 (the TGs at lvt 8/0.35 and
13/0.35, each half two fingers, m = 2 in the schematic), from the project's root, one ngspice thread a run:

    python3 layout/tapir_mux16.py       # build/gds/tapir_mux16.gds, 148.9 x 26.5 um
    signoff sim signoff/mux16.toml mux16_block --corner C -j 1 --out build/runs_mux16/mux16_block_C_ext
    signoff sim signoff/mux16.toml mux16_block --corner C --schematic -j 1 --out build/runs_mux16/mux16_block_C_sch
    signoff sim signoff/mux16.toml mux16_ron --corner C -j 1 --out build/runs_mux16/mux16_ron_C_ext
    signoff sim signoff/mux16.toml mux16_ron --corner C --schematic -j 1 --out build/runs_mux16/mux16_ron_C_sch

for C in tt, ss_cold, ff_hot, ff_low_hot (the specification's corners). "Extracted" is
Magic's capacitance-only extraction of the drawn layout (signoff's pex, each TG's two
fingers apart); "schematic" is spice/tapir_mux16.spice. Both on the kit's models.

## mux16_block (channel 5 selected; figures as the bench prints them)

| corner | view | Ron 0 V (ohm) | Ron 0.95 V (ohm) | Ron max, 0 to 0.95 V (ohm) | leakage into IN5 (nA) | idle, EN high / low (nA) | C_OUT (fF) |
|---|---|---|---|---|---|---|---|
| tt | schematic | 171.4 | 487.7 | 487.7 | 0.141 | 3.01 / 2.54 | 113.5 |
| tt | extracted | 171.4 | 487.7 | 487.7 | 0.141 | 3.01 / 2.54 | 169.4 |
| ss_cold | schematic | 152.5 | 1320.5 | 1546.4 | 0.055 | 0.177 / 0.177 | 120.1 |
| ss_cold | extracted | 152.5 | 1320.5 | 1546.4 | 0.055 | 0.177 / 0.177 | 176.0 |
| ff_hot | schematic | 186.0 | 315.4 | 315.4 | 3.91 | 565.4 / 513.1 | 108.5 |
| ff_hot | extracted | 186.0 | 315.4 | 315.4 | 3.91 | 565.4 / 513.1 | 164.4 |
| ff_low_hot | schematic | 217.6 | 634.7 | 634.7 | 3.89 | 290.3 / 258.5 | 112.5 |
| ff_low_hot | extracted | 217.6 | 634.7 | 634.7 | 3.89 | 290.3 / 258.5 | 168.4 |

Against the budgets of architecture 10.2:
- Ron at most 2 kohm from 0 to 0.95 V: met at every corner on both views; the least
  margin is ss_cold, 1546 ohm extracted (at mid-range, where neither gate is strong).
- Leakage of the 15 off gates into a selected input at most 10 nA at ff, 85 C, 1.98 V
  (ff_hot): 3.91 nA, extracted and schematic alike. Met.
- Idle current: no static path by design. What flows is the devices' off-state leakage,
  565 nA at ff_hot with EN high (0.18 to 3.0 nA at ss_cold and tt).
- C_OUT at most 200 fF: met, 164.4 to 176.0 fF extracted (108.5 to 120.1 schematic, which
  holds no wiring).

## mux16_ron (every channel in turn, Ron at 0.95 V; the row ron_0v95)

| corner | schematic: largest / smallest (ohm) | extracted: largest / smallest (ohm) |
|---|---|---|
| tt | 487.72 / 487.72 | 487.72 / 487.72 |
| ss_cold | 1320.5 / 1320.5 | 1320.5 / 1320.5 |
| ff_hot | 315.44 / 315.44 | 315.44 / 315.44 |
| ff_low_hot | 634.66 / 634.66 | 634.66 / 634.66 |

The sixteen channels agree to the printed digits: the extraction holds no wire
resistance (parasitics "c"), and every slice is drawn alike; at DC the schematic, with each
TG half as its two drawn fingers, gives the extraction's figures. Row limit 2000 ohm: met.

## The capacitance on OUT

At tapir_mux8's TG sizes (10/0.35 and 16/0.35 in two fingers; runs of 06:15 UTC on commit
6e627b4) the extraction added 65.6 fF of wiring capacitance to OUT: 38.4 fF to the sixteen
inputs, 9.7 fF to the slices' ENB and 8.9 fF to their EN lines, 4.3 fF to VSS and 4.2 fF
to VDD, nearly all of it inside the transmission gates (OUT's middle drain strip beside
the source strips and the gates), and C_OUT was 200.2 to 214.6 fF, over the budget;
doc/failures.md has what was tried in the drawing. The TGs are now 0.8 of those sizes, so
that both the junctions and the strips' coupling scale down: 164 to 176 fF, with Ron still
within R1's 2 kohm (1546 ohm at ss_cold, mid-range).

## Sign-off of the block

    make layout
    signoff run signoff/mux16.toml -j 2

2026-12-23 07:26 UTC, on the tree committed as 62173f4 (20 s): SIGNOFF PASS. drc
(KLayout and Magic drc(full)): no violation; lvs matched; area 3951.8 um2; pex passed
(capacitance only); row ron_0v95 met at the four corners, 315.44 to 1320.5 ohm (ss_cold
the worst); faults, each rerun at every corner: tg_well_untapped_lvs caught by lvs
(channel 11's pfet body on a net of its own, well@(118.8,2.62)), pfet_off_out_ron caught
by ron_0v95 (the largest is channel 12: 38277 ohm at ss_cold, 3611 at ff_low_hot, 1011.5
at tt, 518.7 at ff_hot; two corners over 2000).
