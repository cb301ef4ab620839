# tapir-monitor: datasheet

Engineering notes on the channel as built and simulated. Every figure names the run
that made it and says where it comes from: **schematic** (the block netlists in
spice/ with junction areas and estimated wire loads), **extracted** (Magic's
capacitance-only extraction of the drawn DAC core, build/gds/tapir_cdac.gds) or
**model** (tapir/model.py, its parameters from block runs at the same corner). Silicon has not been made; nothing here is measured on it.

## The IP

tapir-monitor is a 10-bit, 100 kS/s successive-approximation ADC channel for
monitoring supply voltages and NTC thermistors on a SKY130 sensor-readout chip,
on 1.8 V devices (supply 1.62 to 1.98 V, -40 to 85 C). An 8-to-1 multiplexer of lvt
transmission gates feeds a bottom-plate, 5 + 5 split-capacitor DAC of cap_mim_m3_1
units, a two-stage preamplifier and a StrongARM latch; a two-stage Miller buffer
drives one reference node, REFOUT, which biases the off-chip thermistor divider and
is the DAC's reference, so an error of the reference cancels in the thermistor's
code. The comparator weighs the DAC's top plate, TOP, against TOPR, a replica of TOP
in the same array: both are reset to REFOUT by like switches and released at the
same instant, so the reset's charge lands alike on both and cancels. A MOS-only, temperature-compensated
power-on reset starts the SAR logic, which is synthesisable SystemVerilog
(co-simulated in ngspice through d_cosim). Supply current at tt, 1.8 V, 25 C:
278.6 uA with the thermistor divider's 45 uA and the 10 uA bias input (row power,
schematic blocks with the extracted DAC core, `make test` in .ci/run, 2026-12-22,
commit a650bae); the logic's power (21.5 uW, an estimate of the flow) is not in that figure.

## Block diagram

```
 VREF 0.9 V ──►┌──────────────┐ REFOUT pin ──┬── 20 pF ── 10k ──┬── IN7 (thermistor)
 IBIAS 10 uA ─►│ tapir_refbuf │──────────────┤                  NTC 10k, B 3435
               └──────┬───────┘ IBC 10 uA    │ VREFB = VCM
 IN0..IN7 ──►┌────────────┐ VIN ┌────────────┴─────┐ TOP ┌────────────┐ CMP
             │ tapir_mux8 │────►│ tapir_cdac       │────►│ tapir_comp │─────┐
             └─────▲──────┘     │ 5+5 split array, │TOPR │ preamp +   │     │
                   │            │ TOP's replica    │────►│            │     │
                   │ EN[7:0]    └──▲───────────────┘     │ StrongARM  │     │
                   │      TRK RST_TOP B[9:0]             └─────▲──────┘     │
               ┌───┴───────────────┴───────────────────────────┴ CMP_CLK ─┐ │
 CLK 1.6 MHz ─►│ tapir_sar (SystemVerilog, d_cosim through bridges)       │◄┘
 HOLD SEL[2:0]►│ DATA[9:0] VALID                                          │
 ┌──────────┐  │                                                          │
 │tapir_por │─►└──────────────────────────────────────────────────────────┘
 └──────────┘ POR_N
```

## Pins

The channel's ports (spice/tapir_top.spice), with the levels and loads that the
whole-circuit benches give them (benches/channel.inc and the decks).

| pin | direction | level | as the benches drive or load it |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | VDD through 1 ohm; 0 to VDD in 10 us (powerup) or 2 us (ratiometric) |
| VREF | input | 0.9 V nominal; 0.855 to 0.945 V in the ratiometric benches | a source through 100 ohm; the buffer's input pair, no DC current |
| IBIAS | input | 10 uA into the pin | 10 uA from VDD with 10 Mohm in parallel |
| CLK | input | 0 to VDD; 16 x fs: 1.6 MHz at 100 kS/s (3.2 MHz for the 200 kS/s stretch row) | a pulse source through 50 ohm, 2 ns edges; the logic reads it at one threshold, 0.9 V |
| HOLD, SEL2..SEL0 | input | logic levels; HOLD = 1 converts channel SEL only, HOLD = 0 scans 0 to 7 | tied through 10 kohm to VDD or VSS |
| IN0..IN7 | input | 0 to REFOUT | a source through 10 kohm with 2 pF on the pin; IN7 is the thermistor divider's middle node (through 1 ohm) in ratiometric and ratio_search |
| REFOUT | output | VREF (buffered), the DAC's reference; at most 20 pF on the pin (the load of the rows): a cable or a decoupling capacitor on REFOUT is outside the rows | 20 pF to VSS, 10 kohm to the NTC (10 kohm at 25 C, B = 3435) to VSS: 45 uA at 25 C, 3.5 uA at -40 C, 79 uA at 85 C |
| D9..D0, VALID | output | the logic's result and its strobe; VALID is high for the clock after each result | bridged to 0 / VDD in simulation, 10 fF each |
| TRIMC6..TRIMC0 | input | static logic levels from the chip's trim register (outside this IP): the comparator's offset trim, 64 = no trim | each a copy of VDD or 0 through 10 kohm, code 64 unless set (benches/channel.inc, .param trimc) |
| TRIMG5..TRIMG0 | input | static logic levels from the chip's trim register: the reference buffer's gain trim, 32 = no trim | the same, code 32 unless set (.param trimg) |
| POR_N | output | below VDD/2 from 0.31 V of supply until the release, between 1.2 and 1.55 V | brought out for the benches, unloaded there; inside, the logic's input bridge (one threshold, 0.9 V) |

The channel of a result is the one whose enable was high at its sampling instant
(the logic keeps the channel number inside, see doc/failures.md).

## Conversion timing

One conversion takes 16 clocks (fclk = 16 x fs; 625 ns a clock at 1.6 MHz):

| clock | action |
|---|---|
| c0 | EN[channel] rises (all enables were low since c5 of the conversion before: break before make); TRK = 1, RST_TOP = 1 |
| c0 to c3 | tracking, 2.5 us: the bottom plates follow VIN through the multiplexer and the switches; TOP, the LSB side's top LTOP and TOPR are held at REFOUT |
| c4 | RST_TOP falls: the sampling instant; TOP and TOPR float with the same reset pedestal |
| c5 | TRK falls, every enable low; B9 = 1 (the MSB trial) |
| c5 to c14 | each rising edge keeps or drops the last trial by the comparator and sets the next; the DAC and REFOUT settle in the first half clock, CMP_CLK is high in the second half and the latch decides |
| c15 | the last decision; DATA and VALID are updated |

Start-up: the reset releases the logic between 1.2 and 1.55 V of supply; a two-flop
synchroniser in the logic releases it on the second rising clock edge after POR_N;
the logic then waits 32 clocks (20 us at 1.6 MHz) for REFOUT to settle, and the
first conversion starts. At 1.6 MHz its result is valid about 49 clocks (31 us)
after the release. The wait is a parameter of the logic: 16384 clocks (10.2 ms)
covers the time that a 30 ms supply ramp spends between the release and 1.62 V
(see 'Not qualified'). The ratiometric search below ran on the logic before the
synchroniser, whose first conversion started two clocks earlier; a start two clocks
later gave the same codes and fractional code at tt (runs/ratio_search.md).

![start-up at tt](plots/startup.png)

doc/plots/startup.png (`make startup-plot`: `signoff sim signoff/tapir.toml powerup
--corner tt --at temp=-40,25,85 -j 1`, 2026-12-22, on the commit that the plot's
footer names; schematic blocks, extracted DAC core, the logic with its synchroniser):
the powerup bench at tt process and 1.8 V, one run a temperature. VDD rises in 10 us;
POR_N, VDD and REFOUT through the ramp and the 32-clock wait; below, REFOUT's distance
from its value at the first sampling instant, in LSB, inside +-0.25 LSB from about
11 us on, long before it (the spikes are the DAC's trials). The reset released at
1.418 V (-40 C), 1.434 V (25 C) and 1.434 V (85 C); the first result was valid at
38.8 us at each temperature, code 514 against the ideal 514 (IN3 at 0.452 V, the ideal
code from REFOUT at the sampling instant). Row startup_first_conversion (within 2 LSB,
-40 and 85 C at every corner) is in the Rows table.

## Ratiometric reading

Row ratiometric (whole codes): the thermistor code moves by at most 1 LSB when the
bench reference steps by +5 % and -5 %; met, 0 LSB at each of the four corners
(schematic blocks, extracted DAC core, `make test` in .ci/run, 2026-12-22, commit
a650bae; 1 LSB at ff_hot before TOPR, commit 51039d5). A whole-code
step says little about the thermistor input's position between codes, so
`make ratio-search` finds it: a staircase offset in series with IN7 locates the code
transition nearest the thermistor's voltage to 1/64 LSB, at each reference, and x is
the undisturbed thermistor voltage's fractional code as the converter reads it
(runs/ratio_search.md gives the method and every figure).

x at each bench reference, each within 1/64 LSB (the fine pass's 1/32 LSB step),
schematic blocks with the extracted DAC core (TOPR on the comparator's other input),
`python3 -m tapir.ratio_search --corners tt,ss_cold` and `--corners ff_hot,ff_low_hot`
side by side, 2026-12-22, commit 1a67b16 (the record, runs/ratio_search.md, also holds
the earlier search on the design before TOPR):

| corner | thermistor code at 0.9 V | x at 0.855 V | x at 0.9 V | x at 0.945 V | largest \|x - x(0.9 V)\| (LSB) |
|---|---|---|---|---|---|
| tt (25 C) | 512 | 512.141 | 512.141 | 512.141 | 0.000 |
| ss_cold (-40 C) | 984 | 984.391 | 984.359 | 984.359 | 0.031 (at 0.855 V) |
| ff_hot (85 C) | 130 | 130.109 | 130.078 | 130.078 | 0.031 (at 0.855 V) |
| ff_low_hot (85 C) | 129 | 129.922 | 129.953 | 129.953 | 0.031 (at 0.855 V) |

The ratiometric figure in fractional LSB: **0.031 LSB**, one step of the fine pass, at
each corner but tt (0). Before TOPR it was 0.16 to 0.25 LSB for each 5 % step, the
top-plate reset's pedestal following VREFB (0.2 LSB for 5 %), which now lands alike on
TOP and on TOPR, the comparator's other input: the pedestal bench reads 0.010 to
0.017 LSB of change for 5 % of the reference at the four corners (runs/pedestal.txt,
extracted core). The thermistor's own fractional code, 1024 v(ntc)/REFOUT, stays within
0.005 LSB over the three references.

![ratiometric search](plots/ratio_search.png)

doc/plots/ratio_search.png (`make ratio-search`, here its two halves side by side as
above, 2026-12-22, commit 1a67b16; schematic blocks, extracted DAC core):
x(VREF) - x(0.9 V) at each corner, with the search's resolution.

## Reference buffer

![loop gain](plots/refbuf_loop.png)

doc/plots/refbuf_loop.png (`make loop-plot`: `signoff sim signoff/tapir.toml
refbuf_loop --corner tt,ss_cold,ff_hot -j 1`, 2026-12-22, commit 8ea41e0;
tapir_refbuf, the DAC's drivers and the comparator schematic, the DAC core
extracted): the loop gain T of tapir_refbuf with its full load (the 20 pF pin, the
divider at the corner's temperature, the DAC tracking with its top plates and TOPR
reset; the comparator's inputs are on TOP and TOPR, no longer on REFOUT), broken by
double injection at the operating point of the closed loop. Low-frequency loop gain
96.1, 98.8 and 84.1 dB, unity gain at 3.09, 3.39 and 2.98 MHz, phase margin 71.9,
78.0 and 66.7 degrees at tt, ss_cold and ff_hot (from the raw files; the plot checks
each margin against the pm_deg that the run printed). Row loaded_reference (phase
margin at least 55 degrees) is met, worst 66.65 degrees at ff_hot (66.72 at
ff_low_hot) in the CI run of commit a650bae.

## Offset trim (tapir_comp, TC6..TC0)

The comparator's offset (VT mismatch, flat in temperature) is cancelled by a charge step
on its INN, which is TOPR in the channel; nothing is added to INP (TOP). Two trim
capacitors Ct, each one DAC unit (cap_mim_m3_1 4 x 4 um, drawn side by side), go from INN
to a fine and a coarse bottom plate. A ladder of 136 like res_high_po units (W 1.41 um,
L 12 um) from REF (REFOUT) to VSS gives taps u = REF/304 apart (2.96 mV at 0.9 V): a fine
section of 16 taps u apart (4 units in parallel a step) and coarse taps 16 u apart (4 in
series a step). While TRK is high both plates sit on the tap V1; when TRK falls, one clock
after TOPR's reset has opened, a static tree of switches per plate puts the fine plate on
V1 - p u and the coarse plate on V1 - 16 (m - 4) u, code c = 16 m + p (m = TC6..TC4, p =
TC3..TC0). TOPR then falls by (c - 64) u Ct/C_TOPR and the trip point rises; c = 64 leaves
both plates on V1 (no step at all). Referred to VIN the step is u Ct/Ca, a ratio of MIM
units times a ratio of like resistors times REF: flat in temperature, and it scales with
REF as the LSB does. TC6..TC0 and TRK enter through pairs of kit inverters on VDD (R4).

Design benches, schematic (tapir_refbuf, tapir_cdac_drv, tapir_cdac, tapir_comp), no
mismatch, 2026-12-23; runs/comp_trim.txt has every trip point. comp_trim: `signoff sim
benches/design.toml comp_trim --corner tt,ss_cold,ff_hot,ff_low_hot -j 2`, commit e460e52;
the decisions bracket each trip point and a secant on the preamp's output places it.

| figure | budget | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|---|
| step at VIN, mean of 127 (mV) | 0.080 to 0.100 | 0.08736 | 0.08733 | 0.08740 | 0.08740 |
| smallest and largest step of the ends, 63/64, 64/65 and every 16-code carry (mV) | > 0 (monotonic) | 0.0868, 0.0878 | 0.0865, 0.0877 | 0.0872, 0.0876 | 0.0873, 0.0876 |
| range: code 64 to 0, code 64 to 127 (mV at VIN) | at least 5 each | 5.590, 5.504 | 5.587, 5.504 | 5.593, 5.507 | 5.593, 5.507 |
| plates 150 ns after TRK falls, from their value at the latch (LSB at VIN) | 0.02 | 0.0012 | 0.0094 | 0.0036 | 0.0034 |
| mean step at the corner's process, 25 C, 1.8 V (mV; `--at full=0 --at temp=25 --at vdd=1.8`, commit e460e52 with design.toml's offset and comp_cin benches added) | | 0.08736 | 0.08729 | 0.08741 | 0.08741 |
| drift of the step from there to the corner's supply and temperature | 1 % | 0 | +0.05 % | -0.01 % | -0.01 % |
| ladder current from REF (uA; comp_noise, REF 0.9 V) | 5 | 3.90 | 3.54 | 4.39 | 4.39 |
| the trim's noise at INN, sampled twice (uV rms; comp_noise) | 10 | 7.62 | 6.57 | 8.51 | 8.54 |
| INN's capacitance, cmp_cinn_ff (fF; INP's cmp_cin_ff beside it) | | 238.5 (169.7) | 264.1 (184.0) | 223.1 (164.7) | 226.9 (168.5) |

A drift of 0.05 % of a 64-step trim is 0.003 mV at VIN (0.003 LSB). The trim's noise is
each plate's noise (ladder, tree and plate switches over 10 Hz to 10 GHz, with no credit
for the comparator's bandwidth) carried to INN by Ct/C(INN) = 0.026 and doubled in power
(sampled as TOPR's reset opens and again at the decision); the comparator's own noise
estimate, cmp_noise_est_uv, is unchanged (70.6, 60.8, 79.6, 79.7 uV), and the ladder is the
trim's only static current. The two Ct add about 69 fF to INN (cmp_cinn_ff - cmp_cin_ff),
which TOPR's 32 units do not match on TOP: the reset's pedestal lands about 5 % lighter on
TOPR. At code 64, against the comparator before the trim (runs/comp_trim.txt), the trip
point through the DAC moved -0.0015, -0.012, +0.005 and +0.054 LSB at tt, ss_cold, ff_hot
and ff_low_hot (schematic), and the pedestal bench through signoff/tapir.toml (extracted
core) -0.003, -0.008, -0.002 and +0.047 LSB (ped_vref_lsb 0.021 to 0.028, was 0.010 to
0.017): at ff_low_hot, where the reset's own charge is largest, the extracted core's
+0.047 LSB is inside the 0.05 LSB allowance and the schematic core's +0.054 is over it. TOPR holding two units fewer (30 Cu and the 2 Ct) would restore the replica;
that is tapir_cdac's. cdac_comp, cdac_droop, comp_offset, comp_noise and comp_cin read as
before otherwise (decisions_wrong 0, droop_lsb within 0.001, cp_ca 0.005 lower).

## Gain trim (tapir_refbuf, TG5..TG0)

The channel's gain error against the external reference is the buffer's offset over
VREF: REFOUT - VREF = 1 mV is 1.1 LSB at full scale (the thermistor code cancels it). An
auxiliary nfet_01v8_lvt pair, 9.1/4 at 1.64 uA a side, sits beside the input pair at the
same type, L and current density, so gm_aux/gm1 = 0.12 is a ratio of currents from like
tail units (nine W 1.5 units for the main tail, a tenth for the auxiliary one), flat in
temperature; its drains join the main pair's at the cascodes. Its gates take two taps of
a ladder of 79 like res_high_po_0p35 elements (L 9.5 um) from FB to VSS, u = FB/1310 =
0.687 mV apart: code c = 8 m + p (m = TG5..TG3, p = TG2..TG0) puts one gate on T(32 - p)
and the other on T(8 m), both on T32 at c = 32. REFOUT - VREF moves by (c - 32) x 0.12 u,
about 0.081 mV a step. The largest gate difference, 22 mV, is small against the pair's
2 ID/gm of 93 to 116 mV, so the tanh compression (1.5 % of the trim) moves by 0.3 % over
temperature. Nothing in it scales with n UT. A 1.25 pF MIM across the two gates bounds
the trees' and taps' noise between them (7 uV at REFOUT). The aux tail's 3.5 uA comes out
of the output sink, so the ladder (at most 4.6 uA) is the trim's only added current at tt.

Design benches, schematic (tapir_refbuf alone with the channel's load on REFOUT), no
mismatch unless stated, 2026-12-23, commit 509ef03 of the trim's netlist (unchanged
since): `signoff sim benches/design.toml refbuf_trim --corner C` and the loop bench at
codes 0, 32 and 63. refbuf_trim was rerun at the four corners by `make design-benches`'s
recipe at commit 3900ec8 with the same figures (runs/refbuf_trim.txt).

| figure | budget | tt | ss_cold | ff_hot | ff_low_hot |
|---|---|---|---|---|---|
| step of REFOUT - VREF, smallest / largest of 63 (mV) | > 0, at most 0.1 | 0.0793 / 0.0822 | 0.0777 / 0.0817 | 0.0803 / 0.0828 | 0.0801 / 0.0826 |
| range: code 0, code 63, less code 32 (mV) | -2 and +2 | -2.596 / +2.527 | -2.569 / +2.501 | -2.619 / +2.549 | -2.611 / +2.541 |
| drift of the codes 0 / 63 contribution from the corner's process at 25 C, 1.8 V (mV) | 0.13 | 0 | +0.017 / -0.017 | -0.013 / +0.012 | -0.005 / +0.004 |
| REFOUT - VREF at code 32 (uV; before the trim) | | 3.2 (-1.2) | 5.1 (3.4) | 6.3 (-16.8) | -1.4 (-22.2) |
| loop phase margin at codes 0 / 32 / 63 (deg; before) | 55 | 72.12 / 72.25 / 72.21 (71.95) | 78.43 / 78.58 / 78.50 (78.04) | 66.45 / 66.58 / 66.55 (66.75) | 66.48 / 66.64 / 66.59 (66.81) |
| loop DC gain (dB; before) | 80 | 93.8 (96.1) | 97.2 (98.8) | 81.3 (84.1) | 81.9 (84.8) |
| REFOUT noise at code 32, 10 Hz to 1 GHz (uV; before) | +10 % | 55.85 (54.16) | 48.29 (47.08) | 64.16 (61.85) | 64.15 (61.73) |
| ladder current (uA) | 5 | 3.76 | 3.51 | 4.13 | 4.13 |

With mismatch (8 samples at each corner) the steps ran 0.071 to 0.093 mV, all positive,
and the narrowest range was -2.509 / +2.424 mV. The rows trim_gain_step_min,
trim_gain_step_max, trim_gain_range_lo and trim_gain_range_hi of signoff/tapir.toml judge
the nominal steps and range at the four corners in every full run. The loop's DC gain is
1.6 to 2.9 dB lower than before (81.3 dB at ff_hot, against the 80 dB design target); the
nine narrower tail units move the pair's current by about +-6 % over the corners (gm1 280
uS at ss_cold, 245 at ff_hot), so the block's own current is 2.8 uA lower at ss_cold and
2.8 uA higher at ff_hot than before the trim.

## Trim search and the trimmed channel

The trims are set once per part on a test floor, at 1.8 V and 25 C, and kept in the
chip's trim register. Bench trim_search (tapir/trim_search.py, deck benches/trim_trip.sp)
does this in simulation for each mismatch sample: tapir_core, the blocks of the channel
in the same order as in tapir_top (so a seed draws the same mismatch as in the whole
channel's benches), is driven from sources in a conversion's timing (RST_TOP falls,
TRK falls and B9 rises one clock later, the latch half a clock after that), channel 0
on, VIN through 10 kohm and 2 pF.

1. At the corner's process, 1.8 V and 25 C, with TC = 64 and TG = 32, the untrimmed
   trip point of the MSB decision is found by a binary search on VIN (+-6.4 mV, 0.05 mV).
2. TC is predicted from the nominal step (0.088 mV), then single decisions at VIN =
   VREFB/2 walk it one code at a time until the decision turns (more than 16 steps is a
   search that did not converge, and the run fails); the two codes on either side are
   measured to 0.01 mV and the nearer is kept (R23).
3. TG: REFOUT - VREF at TG = 32, predicted from the nominal 0.08 mV step and walked the
   same way on operating points; the nearer of the two codes that bracket zero is kept.
4. With those codes, the offset (trip point - VREFB/2) and the gain error
   1024 (REFOUT - VREF)/VREF are measured at the corner's own supply and temperature.

A code needed outside 0..127 or 0..63 is a miss: the end code's residue is printed and
trim_out_of_range = 1, which the row trim_in_range fails; it is never read as a clipped
pass. In simulation the comparator has no noise; on a test floor its noise (about 70 to
80 uV referred to VIN, the comparator's noise estimate) is about a third of a trim step
(0.087 mV at VIN), so each decision of steps 2 and the trip points would be a majority of
several decisions.

Figures, 30 mismatch samples a corner (seeds 1 to 30), schematic blocks with the
extracted DAC core, LSB of VREFB/1024 (offset) and of VREF/1024 (gain), mean +- 3 sigma;
`make trim-search CORNER=tt` and `CORNER=ff_hot`, 2026-12-23, commit a577e2a
(runs/trim_search_tt.md, runs/trim_search_ff_hot.md); the four corners of the rows are
in the Rows table (full run):

| figure | tt | ff_hot |
|---|---|---|
| offset untrimmed | -5.33 to +3.55 | -5.50 to +3.53 |
| offset at 25 C after trim (the search's residue) | -0.09 to +0.08 | -0.09 to +0.09 |
| offset after trim at the corner's supply and temperature (row offset_trimmed) | -0.09 to +0.08 | -0.27 to +0.23 |
| gain error untrimmed | -2.64 to +2.70 | -2.55 to +2.63 |
| gain error after trim (row gain_trimmed) | -0.08 to +0.08 | -0.09 to +0.09 |
| samples outside a trim range | 0 | 0 |
| seconds a sample, one ngspice thread (mean, largest) | 69.1, 88.7 | 75.2, 108.1 |

The seconds were measured with other simulations sharing the machine (about 1.9 s a
decision, 22 decisions a sample). At ff_hot the trimmed offset moves from its 25 C value
by -0.24 to +0.21 LSB (mean +- 3 sigma), over the 0.15 LSB that R23's split gives drift;
the trim's own step moves 0.05 % at most (Offset trim), so this is the untrimmed
comparator and the pedestal moving with supply and temperature; the row (+-0.5 LSB) is
met with the rest of the split.

What the trim does not correct:
- the DAC's capacitor mismatch (its DNL and INL), which no offset or gain code reaches;
- the comparator's and the pedestal's own drift from 25 C and 1.8 V (above);
- the comparator's and the sampled noise;
- the reference's own error: the gain trim sets REFOUT to the external VREF, and an
  error of VREF itself cancels only in the thermistor code;
- a trim step is a fraction of REFOUT (offset) or FB (gain), while the VT offset it
  cancels is in volts: at a reference 5 % off the one that the trim was set at, the
  trimmed offset moves by 5 % of the code's correction, at most 0.28 LSB at an end code.

The offset trim's range (5.50 to 5.59 mV each side at VIN) was budgeted as 4 sigma of
a 1.25 mV offset; two runs of the offset bench's 30 samples at tt (`signoff sim
signoff/tapir.toml offset --corner tt`, 2026-12-23, the comparator's trim at code 64, with
and without the buffer's trim) read a comparator sigma of 1.44 and 1.54 mV at VIN (the
floating TOPR's Cp/Ca, R6), so the range covers 3.6 to 3.8 sigma: about one part in three
to six thousand would fall outside it, a miss that the search reports.

![whole channel untrimmed and trimmed](plots/trim_spread.png)

doc/plots/trim_spread.png (`make trim-record`, above): each sample's eight errors against the
external reference, untrimmed (red) and trimmed (blue), at tt and ff_hot.

## Layout

![DAC core](plots/cdac_layout.png)

doc/plots/cdac_layout.png (`make layout-plot` from build/gds/tapir_cdac.gds, which
layout/tapir_cdac.py draws; drawn layout, commit 52d141f, 2026-12-22): the DAC core,
63 active cap_mim_m3_1 units in two common-centroid sub-arrays inside a ring of
dummies, the bridge between them, an outer ring with TOPR's 32 units and more dummies,
the top-plate, TOPR and LTOP reset switches at the top edge beside the TOP and TOPR
ports, and the switch rows along the bottom edge; 89.2 um x 125.6 um (13 x 12 unit
sites). KLayout and Magic DRC clean, netgen LVS match (signoff/cdac.toml; README).

![16-channel multiplexer](plots/mux16_layout.png)

doc/plots/mux16_layout.png (`make layout-plot` from build/gds/tapir_mux16.gds, which
layout/tapir_mux16.py draws; drawn layout, commit a6b95ae, 2026-12-23): tapir_mux16, the
16-channel multiplexer of architecture 10.2. At the left end the five input inverter pairs
and the eight NOR2 of the predecoder, one column each; then sixteen like channel slices at
a 6.4 um pitch, each its NAND3 and inverter over its lvt TG (2 x 4/0.35 nfet, 2 x 6.5/0.35
pfet, OUT on the shared middle diffusion), OUT one metal 2 bus along the TGs and IN0..IN15
on the slices' bottom edge; 148.9 um x 26.5 um. KLayout and Magic DRC clean, netgen LVS
match (signoff/mux16.toml). Extracted (capacitance only), the largest Ron at 0.95 V of
the sixteen channels is 315 to 1321 ohm over the four corners (row ron_0v95, at most
2 kohm), the largest from 0 to 0.95 V 1546 ohm (ss_cold, mid-range), the leakage into a
selected input 3.91 nA at ff_hot (budget 10 nA), and C_OUT 164.4 to 176.0 fF (budget
200 fF) (runs/mux16_block.md, on commit a6b95ae).
The other blocks are not drawn.

## Rows

Every row of the specification from one whole sign-off run (the last column names it),
generated by `python3 -m tapir.results --write doc/datasheet.md` from that run's
spec/values.csv. "schematic, extracted DAC core": the block netlists in spice/ with the
drawn core's capacitance-only extraction in place of its schematic; "model": tapir/model.py
with parameters from block runs at the corner; "RTL in Icarus" and "routed logic": the
logic's own bench and its OpenROAD flow (no transistor corner; the flow times the slow
and fast Liberty corners itself). The offset row is the mean ± 3 sigma of 30 fixed-seed
mismatch samples at tt; the others are the worst over the four locked corners (tt,
ss_cold, ff_hot and ff_low_hot: ff, 1.62 V, 85 C) and, where the row says so, over -40
and 85 C and the 10 us and 30 ms ramps.

<!-- results: generated by python3 -m tapir.results; do not edit by hand -->
| row | limit | worst | unit | where | status | from | run |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 2 | 1 | LSB | tt | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| voltage_reading | ≤ 2 | 1 | LSB | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| ratiometric | ≤ 1 | 0 | LSB | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| startup_release | 1.2 to 1.55 | 1.476 | V | ff_low_hot temp=-40 tramp=10u | met | schematic | make test in .ci/run, 2026-12-23, commit a5204e6 |
| startup_once | 1 to 1 | 1 | count | ff_hot temp=-40 tramp=10u | met | schematic | make test in .ci/run, 2026-12-23, commit a5204e6 |
| startup_first_conversion | ≤ 2 | 0 | LSB | ff_hot temp=-40 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| loaded_reference | ≥ 55 | 66.74 | deg | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| offset | -8 to 8 | 6.165 | LSB | tt, 3sigma of 30 samples | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| dynamic_range | ≥ 56 | 58.78 | dB | ff_low_hot | met | model (block runs on the schematic, extracted DAC core) | make test in .ci/run, 2026-12-23, commit a5204e6 |
| dynamic_range_stretch | ≥ 59 | 58.78 | dB | ff_low_hot | stretch, unmet | model (block runs on the schematic, extracted DAC core) | make test in .ci/run, 2026-12-23, commit a5204e6 |
| model_agreement | ≤ 1 | 1 | LSB | tt | met | model against the whole circuit (schematic, extracted DAC core) | make test in .ci/run, 2026-12-23, commit a5204e6 |
| power | ≤ 400 | 286.4 | uA | tt | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| speed_stretch | ≤ 2 | 1 | LSB | ff_low_hot fsample=200k | stretch, met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit a5204e6 |
| logic_bench | ≤ 0 | 0 | count | tt | met | RTL in Icarus | make test in .ci/run, 2026-12-23, commit a5204e6 |
| logic_setup_slack | ≥ 0 | 28.06 | ns | tt | met | routed logic (OpenROAD, sky130hd) | make test in .ci/run, 2026-12-23, commit a5204e6 |
| logic_hold_slack | ≥ 0 | 0.231 | ns | tt | met | routed logic (OpenROAD, sky130hd) | make test in .ci/run, 2026-12-23, commit a5204e6 |
| logic_route | ≤ 0 | 0 | count | tt | met | routed logic (OpenROAD, sky130hd) | make test in .ci/run, 2026-12-23, commit a5204e6 |
<!-- results: end -->

speed_stretch is met on the convert bench's inputs, which rise in small steps from
channel to channel; at ss_cold, a high input converted right after one near zero fails
it, reading more than 2 LSB low.

Rows of the project's own (signoff/tapir.toml, the same run): the top-plate reset's
pedestal at the comparator, TOP - TOPR, referred to the input, and its largest change
for 5 % of the reference (bench pedestal); wrong decisions of one conversion on seven
small inputs whose LSB half runs high, LTOP above a 1.62 V supply (codes 20, 23, 26, 28, 31, 62 and 94;
bench small_inputs); POR_N's highest level from VDD = 0.3 V to 1.1 V (bench por).

<!-- own: generated by python3 -m tapir.results; do not edit by hand -->
| row | limit | worst | unit | where | status | from | run |
|---|---|---|---|---|---|---|---|
| startup_held_low | ≤ 0.25 | 0.1545 | V | ff_low_hot temp=85 tramp=10u | met | schematic | make test in .ci/run, 2026-12-23, commit 81c83be |
| pedestal | -0.3 to 0.3 | -0.1301 | LSB | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| pedestal_vref | ≤ 0.05 | 0.02831 | LSB | ff_low_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| small_input_decisions | ≤ 0 | 0 | count | ff_hot vin=0.018018 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| offset_trimmed | -0.5 to 0.5 | -0.2672 | LSB | ff_hot, 3sigma of 30 samples | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| gain_trimmed | -0.5 to 0.5 | -0.1042 | LSB | ss_cold, 3sigma of 30 samples | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_in_range | ≤ 0 | 0 | count | ff_hot sample 1 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_offset_range_lo | ≥ 5 | 5.448 | mV | ff_hot full=0 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_offset_range_hi | ≥ 5 | 5.365 | mV | ff_hot full=0 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_offset_search | ≤ 0 | 0 | count | ff_hot full=0 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_gain_step_min | ≥ 0.05 | 0.0777 | mV | ss_cold | met | schematic | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_gain_step_max | ≤ 0.1 | 0.08278 | mV | ff_hot | met | schematic | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_gain_range_lo | ≤ -2 | -2.569 | mV | ss_cold | met | schematic | make test in .ci/run, 2026-12-23, commit 81c83be |
| trim_gain_range_hi | ≥ 2 | 2.501 | mV | ss_cold | met | schematic | make test in .ci/run, 2026-12-23, commit 81c83be |
<!-- own: end -->

## Dynamic range and linearity (model)

Transient simulation carries no device noise and a 4096-point record on transistors
would take days, so SNDR, DNL and INL come from the behavioural model
(tapir/model.py). It is a successive-approximation loop on the drawn DAC core's own
capacitive network: the extraction's MIM units, bridge and every coupling capacitor
around TOP, LTOP and TOPR give the bit weights and the gate lines' feedthrough, and the
comparator weighs TOP against TOPR, with the part of its input capacitance that
couples the two (block run comp_cin); each unit
draws its mismatch from the kit's coefficient (sw_mm_cmim, 0.47 %·um) under a fixed
seed; the comparator's offset and input noise (an estimate from .noise), the
top-plate reset pedestal, REFOUT's residual half a clock after each trial's charge,
the tracking RC and kT/C of TOP - TOPR at the corner's temperature come from block runs made
in the same bench at the same corner (benches/model/, cdac_comp, comp_offset,
mux_ron, cdac_ron). Its codes agree with the whole circuit's on the convert bench's
eight inputs (row model_agreement).

| figure (model) | tt | ss_cold | ff_hot | ff_low_hot | run |
|---|---|---|---|---|---|
| SNDR, -0.5 dBFS, 40.6 kHz, 100 kS/s, worst of 10 mismatch seeds (dB) | 59.23 | 59.55 | 58.77 | 58.79 | model_sndr in the CI run of commit a650bae |
| SNDR with no mismatch, noise on / off (dB) | 60.15 / 60.92 | 60.55 / 61.09 | 59.70 / 60.70 | 59.70 / 60.72 | same |
| comparator noise at the input, estimate from .noise (uV rms) | 74.6 | 63.3 | 86.6 | 87.2 | same |
| kT/C of TOP - TOPR at the input (uV rms) | 96.3 | 78.4 | 116.0 | 116.4 | same |
| (Ca + Cp)/Ca - 1 at the comparator, network with the top level's wire estimates | 0.267 | 0.248 | 0.305 | 0.311 | same |
| TOP - TOPR against cdac_comp's transistors near balance (LSB) | 0.013 | 0.032 | 0.016 | 0.019 | same (trial_resid_lsb) |
| model against transistors, eight DC inputs (LSB) | 1 | 0 | 0 | 1 | model_agree, same run |
| DNL, worst / median of 30 seeds (LSB), before TOPR | 0.65 / 0.29 | 0.59 / 0.23 | 0.74 / 0.35 | not run | `make model-long`, commit ded7841 (runs/model_long.md) |
| INL, end points, worst / median of 30 seeds (LSB), before TOPR | 0.42 / 0.31 | 0.39 / 0.27 | 0.50 / 0.37 | not run | same |

The ideal 10-bit quantiser gives 61.46 dB on this record; the DAC's weights from the
extraction cost about 0.5 dB, noise 0.5 to 1.0 dB and unit mismatch up to 0.9 dB.
TOPR, which cancels the reset's pedestal (R19), samples its own kT/C: the sampled
noise that the comparator sees is about sqrt(2) of TOP's alone, and the coupling of
the comparator's input pair to the floating TOPR raises the referred noise by a
further 8 to 10 %: the model's SNDR at ff_hot went from 59.52 dB (commit 51039d5,
TOP against REFOUT) to 58.77 dB. The model's run of 4096 conversions takes 0.08 s
(the bench prints it). Row dynamic_range (56 dB) is met at every corner; the stretch
row dynamic_range_stretch (59 dB) is met at tt and ss_cold and missed at ff_hot and
ff_low_hot (signoff/pending, sndr_stretch).

![transfer](plots/model_transfer.png)

doc/plots/model_transfer.png (`make model-plots` from the tt run of `make model-long`,
commit ded7841, before TOPR; **model**, seed 1, noise on): code against input on a ramp, and its
distance from floor(1024 VIN / REFOUT).

![DNL and INL](plots/model_dnl_inl.png)

doc/plots/model_dnl_inl.png (same run, before TOPR; **model**): DNL and end-point INL by code
density, 256 samples a code, seed 1 with the envelope of 30 seeds. The spikes at
every 32nd code are the MSB half's steps against the LSB half through the bridge.

![spectrum](plots/model_spectrum.png)

doc/plots/model_spectrum.png (same run, before TOPR; **model**, seed 1): the 4096-point SNDR
record.

## Logic

The SAR logic (rtl/tapir_sar.sv, parameter NCH = 8) through the kit's stock OpenROAD
flow on sky130_fd_sc_hd at 3.2 MHz (the 200 kS/s clock), timed at the slow (ss, 1.60 V,
-40 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate (runs/sar_flow.md,
`NUM_CORES=1 bash benches/sar_flow.sh`, 2026-12-23, commit c9e9750, routed): setup slack
28.06 ns, hold slack 0.23 ns, removal of the synchronised reset 0.49 ns, no routing,
antenna or unrouted violation; 3782 um² of cells on a 85.4 x 85.4 um die; 21.6 uW at
tt and 3.2 MHz (OpenSTA's estimate at an activity of 0.1, no simulated workload). Its
self-checking Icarus bench (bench sar_logic: random inputs on every channel in scan and
hold, the start-up wait, reset released at several phases of the clock, and a reset
test that fails on any X or Z output) reports no failure for either variant (161
results with 8 channels, 297 with 16; `signoff sim signoff/tapir.toml sar_logic`,
2026-12-23, commit f2a445c).

## Sixteen channels (tapir_top16, signoff/tapir16.toml)

A variant for more inputs (architecture 10.2); the eight-channel channel above is
unchanged. spice/tapir_top16.spice holds the same blocks and wires as tapir_top with
tapir_mux16 in place of tapir_mux8 and the logic with NCH = 16 (rtl/tapir_sar16_cosim.sv
for d_cosim). Its pins differ from the table above in IN0..IN15 and SEL3..SEL0 (HOLD = 0
scans 0 to 15).

tapir_mux16 (spice/tapir_mux16.spice, drawn by layout/tapir_mux16.py) is a 4-to-16
decoder of kit devices (input inverter pairs, two 2-to-4 NOR2 predecoders, a NAND3 and an
inverter a channel) whose every output is gated by EN, and sixteen lvt transmission gates
at 0.8 of tapir_mux8's size (8/0.35 and 13/0.35 um, two fingers each), which keeps the
capacitance on OUT inside its 200 fF (runs/mux16_block.md). The logic drives the
address MSEL3..MSEL0 and the enable MEN (rtl/tapir_sar.sv; inside the module the port
en carries {msel, men} when NCH = 16, since a port list can't follow a parameter):

| clock | MEN and MSEL |
|---|---|
| c0 | MEN rises with TRK, on an address unchanged since c5 of the conversion before (10.5 clocks) |
| c5, rising edge | MEN falls with TRK: every gate turns off |
| c5, falling edge | MSEL moves to the next channel, HOLD ? SEL : MSEL + 1, with HOLD and SEL read at that edge |

So the gates of the old and the new channel are never on together, and no passing code
of the decoder reaches a gate (design review R25). A change of HOLD or SEL takes effect
one conversion later than with 8 channels: the conversion after the change was addressed
before it. In the start-up wait MSEL follows HOLD ? SEL : 0 until 1.5 clocks before the
first MEN.

**Source impedance: at most 20 kohm on each input** (with up to 2 pF on the pin), at
100 kS/s. Two errors grow with it. The off gates' leakage flows through the source: at
ff, 85 C, about 4.9 nA into a selected input at 0 V with the fifteen others at 0.9 V, of
which 3.9 nA are the fifteen off lvt nfets (their VGS is 0; the pfets' gates sit 0.67 V or
more above their terminals) and the rest OUT's junctions and the DAC's off switches:
0.111 LSB at 20 kohm (extracted). And the DAC's bottom plates, left at VREFB or VSS by
the last conversion, must settle on the next channel within its 2.5 us of tracking:
under 0.01 LSB up to 30 kohm at every corner, 0.27 LSB at 50 kohm at ss_cold and 1.4 to
5.4 LSB at 100 kohm. 20 kohm is the largest round figure at which both stayed at least
30 % inside their 0.25 LSB rows in the sweep (runs/mux16_source_impedance.md, block runs
on the schematic with tapir_mux8-size gates, commit c03b833, 2026-12-23; the leakage of
the drawn multiplexer is lower, 0.111 against 0.137 LSB at 20 kohm). At 200 kS/s
(1.25 us of tracking) the crosstalk at 20 kohm read 0.105 LSB at ss_cold in that sweep
(no row).

![crosstalk and leakage against the source impedance](plots/mux16_source_impedance.png)

doc/plots/mux16_source_impedance.png (`python3 -m tapir.plots rs` from the sweep's
spec/values.csv; `signoff sim signoff/tapir16.toml crosstalk --corner
tt,ss_cold,ff_hot,ff_low_hot --at rs=10k,20k,30k,50k,100k` and `... leakage --corner
ff_hot,ff_low_hot --at rs=10k,20k,30k,50k,100k,200k`, both `--schematic -j 2`,
2026-12-23, commit c03b833; schematic): the two rows against R_S, one line a corner.

Rows of signoff/tapir16.toml, all the project's own, from `signoff run
signoff/tapir16.toml -j 8` on commit c35c587 (2026-12-23, SIGNOFF PASS): the multiplexer
and the DAC core extracted (Magic, capacitance only), the other blocks schematic.

| row | limit | tt | ss_cold | ff_hot | ff_low_hot | unit | bench |
|---|---|---|---|---|---|---|---|
| convert16 | ≤ 2 | 0 | 0 | 0 | 0 | LSB | whole circuit, sixteen DC inputs from 2 % to 98 % of 0.9 V (codes 20 to 1003), each at the middle of its code, through 10 kohm and 2 pF, one scan from the supply's ramp; against floor(1024 VIN / REFOUT) |
| gate_overlap | ≥ 0 | 6874.68 / 3437.16 | 6874.62 / 3437.1 | 6874.79 / 3437.23 | 6874.66 / 3437.16 | ns | tapir_mux16 alone at 1.6 / 3.2 MHz, sixteen channel changes (7-8, 15-0, 3-4, 11-12 among them): new gate on less old gate off; a gate is on while its nfet's gate is above 0.35 V or its pfet's below 0.75 V; any third gate on counts as an overlap |
| crosstalk | ≤ 0.25 | 0.0024 | 0.0061 | 0.0034 | 0.0053 | LSB | channel 8 at 0 V sampled after channel 7 at 0.9 V (code 1023), against after 0 V (code 0), through 20 kohm, 2.5 us of tracking |
| leakage | ≤ 0.25 | | | 0.111 | 0.110 | LSB | channel 8 selected, DC, through 20 kohm, the fifteen others at the other end of 0 to 0.9 V (ff_hot and ff_low_hot only) |
| logic16_setup_slack | ≥ 0 | 27.92 | | | | ns | the 16-channel logic through the stock flow, slow and fast Liberty corners, 5 % derate |
| logic16_hold_slack | ≥ 0 | 0.20 | | | | ns | the same (removal of the synchronised reset at the fast corner, the flow's hold-repair margin) |
| logic16_route | ≤ 0 | 0 | | | | count | routing DRC, antenna and unrouted nets |

The convert16 scan drew 286.4 uA at tt (242.3 at ss_cold, 326.4 at ff_hot, 321.1 at
ff_low_hot) with the thermistor divider and the bias input, as the eight-channel
convert. Each run took about 9 minutes on one ngspice thread with the machine's eight
cores busy (186 us of transient). The gap is about eleven clocks less a nanosecond (EN
falls at c5, the new gate turns on 0.4 ns after c0). With the decoder's EN gating
removed in the drawing (fault mux16_enable_gating: the NAND3s' EN input on their L line)
the gates follow the address and the figure is down to -0.175 ns (ff_low_hot, 3.2 MHz;
6 of the 8 corner and clock items below 0, the others at 0; the same run). With the address changing on EN's own edge (`--at
adr=0`, 1.6 MHz, schematic, commit dfb8232) the gap is unchanged, 6874.6 ns at worst
(ss_cold): EN's two inverters turn every NAND3 off before the slower predecoder line
arrives, so the half clock is margin, not a need. The 16-channel flow: 3613 um² of
cells on a 84.8 x 84.8 um die, 21.1 uW at tt and 3.2 MHz (OpenSTA's estimate), 346 s of
flow (runs/sar_flow16.md has the record at NUM_CORES = 1).

Not run with sixteen channels: mismatch, the 200 kS/s conversion, the ratiometric and
power-up benches, and the trims' search.

## Not qualified

What the records show was not run, or is outside the specification; readings there
are not covered by this sheet.

- **Conversions between the reset's release and 1.62 V on a slow ramp** (design
  review R5; architecture section 4, 'Start-up'). On a 30 ms ramp the reset releases
  between 1.2 and 1.55 V and the channel may then convert for up to 7.8 ms (about
  400 to 780 results flagged valid) below the specified supply. These results are not
  qualified: use the long start-up wait (16384 clocks) or discard results until the
  supply is in range. Brown-out record (runs/brownout.md, tt only, schematic): at a
  static 1.4 and 1.55 V the channel converts and recovers at 1.62 V without a hang
  (code 513 against 514); at 1.2 V the reset does not release. ss_cold and ff_hot
  were not run.
- **The reset's design budgets** (design review R3; signoff/pending, por_budgets):
  the release on the 10 us ramp lies 19 to 148 mV above the 30 ms one against a 40 mV
  response budget, and the process spread at 85 C is -64 to +93 mV around tt against
  +-60 mV. The rows startup_release and startup_once are met; the reset's response to
  a supply step was not run on the kept cut (runs/por_trip_table.md).
- **Crossings not run** (runs/crossings.md, before TOPR): offset under mismatch,
  ratiometric, powerup, the 200 kS/s stretch and the brown-out bench; the extracted DAC
  core at the crossings. With TOPR, the pedestal and small-input benches ran at the
  crossings on the schematic core (runs/pedestal.txt, runs/small_inputs.txt); the
  other block benches of runs/crossings.md were not rerun. The ratiometric search ran
  at the four locked corners.
- **Mismatch**: the offset row's 30 fixed-seed samples (comparator and buffer on the
  schematic, DAC core extracted; 3-sigma bound 5.33 LSB at tt with TOPR, CI run of
  commit a650bae; runs/offset_corners.md: at most 4.24 LSB at tt, ss_cold and ff_hot
  before TOPR, ss_cold and ff_hot not rerun since) and the reset's release (30 samples
  a case at tt, fs -40 C and sf 85 C; runs/por_mismatch.md) are the only mismatch
  runs. No whole-channel conversion ran with mismatch here; the design review's eight
  samples at tt and ff_hot read codes with a sigma of 1.7 to 2.1 LSB and up to 4 LSB
  off. With the trims (`make trim-record`'s recipe, 2026-12-23, commit 81c83be's netlists,
  schematic blocks and extracted DAC core, runs/trim_channel_tt.md and _ff_hot.md, cut
  short at 19 of 30 samples at tt and 21 at ff_hot): untrimmed, the eight codes read
  against floor(1024 VIN / VREF) of the external reference with a sigma of 1.66 and 1.59
  LSB and up to 4 LSB off; with each sample's codes from the trim search, a sigma of 0.33
  and 0.32 LSB and every code within 1 LSB (doc/plots/trim_spread.png). The DAC units' mismatch is the
  model's (10 seeds a corner in CI, 30 in `make model-long`).
- **The comparator's floating other input** (signoff/pending, cdac_cp_ca): with INN on
  TOPR, part of each TOP step reaches TOPR through the input pair. The comparator then
  sees the DAC's steps as through a Cp/Ca of 0.25 to 0.31 (R6's budget 0.2), and after
  a large step TOP - TOPR drifts while the pair's common source settles: 1.90 LSB
  over 6.9 us at ff_hot with every bit 1 (runs/cdac_droop.txt). At 200 kS/s, ff_low_hot,
  an input at code 94.5 read 96 (runs/small_inputs_channel.md); the convert bench's
  eight inputs, which rise in small steps from channel to channel, read within 1 LSB
  at 200 kS/s at the four corners (row speed_stretch), but at ss_cold a high input
  converted right after one near zero fails that row, reading more than 2 LSB low;
  every input of the small-input bench and of the convert bench reads within its
  row at 100 kS/s.
- **Noise, linearity, SNDR**: transient simulations carry no device noise. The
  comparator's input-referred noise is an estimate from .noise (no periodic noise
  analysis in ngspice). DNL, INL and SNDR are the model's; no transistor-level
  linearity test was run beyond the eight DC inputs of the convert bench, and the
  model leaves out the comparator's kickback after each decision, the hold node's
  leakage and the buffer's noise.
- **Logic**: power is OpenSTA's estimate at an assumed activity; no gate-level
  simulation of the routed netlist was run, and its LVS is not part of the checks.
- **Layout**: only the DAC core is drawn; the multiplexer, drivers, comparator,
  buffer and reset are schematics with estimated wire loads. No pads, ESD or
  chip-level wiring.
