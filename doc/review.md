# Review table

The nine findings of the plan's design review (R1 to R9), each with the test or run
that shows it closed, or why it stays open and which work closes it. Figures are from
the schematic netlists in spice/ (junction areas, estimated wire loads); none is from
an extracted layout or the model yet. "Full run" is `signoff run signoff/tapir.toml`
on the commit named in the README's results table.

## R1: transmission gates off near the reference at 1.62 V

State: closed on the schematic, for the multiplexer and the DAC's switches.

- Multiplexer (lvt TG, nfet 10/0.35, pfet 16/0.35): runs/mux_ron.txt
  (`make design-benches`): at ss_cold (ss, -40 C, 1.62 V) 1047 ohm at 0.95 V,
  1203 ohm at 0.9 V (the worst point of 0 to 0.95 V), against 2 kohm; 380 ohm at tt,
  250 ohm at ff_hot. Off leakage of the seven off gates 2.7 nA at ff_hot.
- DAC switches (all lvt TGs, L = 0.35, 0.5 um of width a unit capacitor):
  runs/cdac_ron.txt (`make design-benches`, bench benches/cdac_ron.sp): at ss_cold
  and 0.95 V, 2.14 kohm for the 16-unit plates' VIN and VREFB gates and 23.4 kohm
  for the one-unit plates', so every plate settles with about the same time
  constant, 0.8 to 1.2 ns against 2.5 us of tracking and half a clock per trial;
  the top-plate reset gates 10.6 kohm (TOP) and 15.9 kohm (LTOP), about 20 ns on
  TOP's 1.1 pF against the 2.5 us reset. The DAC's switches are sized for their
  time constants, not to the multiplexer's 2 kohm, which is a duty of the
  multiplexer alone.
- The whole channel converts within 0 LSB at ss_cold (full run, convert), so no
  switch starves the tracking there.
- Open: the hold-node droop at ff, 85 C, as a crossing (`make crossings`), not yet run.

## R2: the buffer's first stage has no headroom at 1.62 V

State: closed. tapir_refbuf uses an nfet_01v8_lvt pair, a pfet_01v8_lvt mirror and a
pfet_01v8_lvt second stage. runs/refbuf_margin.txt (`make design-benches`) prints
VDS - VDSAT of every device at 1.62 V with VREF at 0.945 V: the least margin is
0.168 V (ss, 85 C), 0.180 V (ss, -40 C), 0.187 V (tt, 85 C), 0.198 V (tt, -40 C), each
on the tail source; the input pair keeps at least 0.31 V.

## R3: a reset tripped at k·VTH can't stay in 1.2 to 1.55 V

State: closed at the CI corners and at the kit's skewed corners; the temperature
target is missed. tapir_por crosses a falling nfet VGS with a weak-inversion ΔVGS
of units at unequal density (the MOS form of the crossing in "Development and
characterization of the Monitoring of Pixel System (MOPS) chip to monitor the ATLAS
ITk Pixel Detector", section 6.8.1), with vref's bias from nfets on the divider tap.
- Trip table over tt, ss, ff, sf, fs x -40, 85 C at 1.8 V: runs/por_trip_table.md
  (`make por-trip-table`): releases 1.238 to 1.512 V, hysteresis 71 to 89 mV.
- Rows startup_release and startup_once (full run): every corner x -40, 85 C x
  10 us, 30 ms ramps releases once, within the window (README table).
- Open: the trip moves 72 to 90 mV from -40 to 85 C against the review's ±25 mV
  target, and the 10 us ramp releases up to 58 mV away from the 30 ms ramp at
  ss_cold, 85 C against 40 mV. Both are design targets inside the row's limits;
  the next round of the reset closes them.

## R4: bridges with fixed levels hide faults and corrupt power-up

State: closed on the schematic. Every logic output enters its block through a
pair of kit inverters on the block's VDD (spice/tapir_*.spice); the dac_bridge
swings 0 to vdd and drives only those inverters; the adc_bridge has one threshold
(in_low = in_high = 0.9 V), so POR_N reads 1 from its lowest release.
- Row startup_first_conversion (full run): the first conversion after a 10 us
  ramp is exact (0 LSB) at tt, ss_cold and ff_hot, each at -40 and 85 C.
- Open: a logic test that no unknown reaches an output after reset comes with the
  logic's own bench (sar_logic_bench in signoff/pending).

## R5: on the 30 ms ramp the channel converts below 1.62 V

State: open. The start-up wait is a parameter of rtl/tapir_sar.sv (WAIT, 32 clocks
by default; 16384 for slow ramps). Not built: the make target that converts at a
static VDD of 1.2, 1.4 and 1.55 V to show no hang and recovery at 1.62 V, and the
datasheet's statement of which readings are qualified. Both come with the next
round of the whole circuit (corners and crossings).

## R6: offset and noise budgets

State: offset closed, noise open.
- Row offset (full run): the offset bench samples VIN on the DAC, sets the MSB
  trial and finds the comparator's trip by a binary search, so TOP's attenuation
  scales the comparator's offset as in a conversion; the buffer's offset is read at
  its operating point. 30 fixed-seed samples at tt: mean ± 3 sigma from -5.1 to
  +6.8 LSB against ±8 LSB. Comparator sigma 1.4 mV, buffer sigma 0.54 mV: the
  comparator is over its 0.9 mV target (its input pair was kept at 56 um² for
  Cp/Ca ≤ 0.2), so the design target of 4.5 LSB is not met.
- Open: comparator noise from .noise referred through the extracted (Ca + Cp)/Ca,
  and the model's noise; they come with the model.

## R7: CI can't run the rows in 30 minutes as planned

State: closed. HOLD converts one channel; powerup ends after its first
conversion; the offset search takes 9 transient runs of 1.9 us (about 25 s a
sample). CI from a fresh clone of commit 33c24aa: 4 min 51 s on 8 cores, against 30
minutes. Whole-circuit runs in that CI: 1.64 to 1.91 minutes per 100 us of
transient at 100 kS/s, inside the 2-minute target; 2.83 at 200 kS/s (the stretch
bench), over it. README, section Speed.

## R8: the model can't agree within 1 LSB if it lacks what the transistors carry

State: open; the model is not built (model in signoff/pending). It will take the DAC
weights from the netlist's capacitances, a reset and kickback pedestal from a
cdac-and-comparator block run at the same corner, and the tracking RC, with its
noise off for model_agreement.

## R9: the stretch budgets close only at typical

State: partly shown. The buffer's second stage runs 145 uA (gm2 1.89 to 2.03 mS at
1.62 V, runs/refbuf_margin.txt), unity gain 3.9 to 4.5 MHz and phase margin 72 to
84 degrees (row loaded_reference); the worst trial's 0.36 pC kick settles to
0.22 mV in 122 ns at tt, ss_cold and ff_hot (runs/refbuf_step.txt), inside the
156 ns half clock of 200 kS/s. speed_stretch (full run): 0 to 1 LSB at every corner.
Open: dynamic_range_stretch needs the model; comparator noise ≤ 85 uV at tt is not
yet estimated.
