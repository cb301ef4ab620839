# Design failures

Each failure met while building tapir-monitor: what failed, its cause, its fix.
Newest last within each block.

## Logic and its co-simulation

**Whole-circuit run hung when the logic's outputs first changed.** The d_cosim
instance stopped advancing at the first clock edge after the start-up wait.
Cause: Icarus under ngspice 45's d_cosim (simulation="ivlng") hangs on a vector
port wider than 32 bits; the first wrapper had a 35-bit output vector (33 bits
already hang, 32 work, checked with a plain counter). A third vector is taken as
an inout port, so splitting the outputs into two vectors does not serve either.
Fix: the wrapper's output vector is 32 bits; the channel number stays inside the
logic, and the benches read a result's channel from the enable that is high at
its sampling instant.

**The logic's bench failed every output as unknown.** Its reset test reported X or Z on
every output at every clock edge, with every bit printed 0 or 1. Cause: Icarus 13 reads
`$isunknown` of a concatenation as true inside a condition, whatever its bits (its value
prints right; on a named vector it is right). Fix: the bench gathers the outputs in one
named vector and tests that.

**The logic's bench counted a release a picosecond late.** The start-up check found 34
edges after a release at a rising edge where 35 or 36 were expected. Cause: the bench
converted the time to ps with `longint'(t * 1000 + 0.5)`, and a cast from real already
rounds, so 2031.25 ns became 2031251 ps. Fix: no added half.

**The strobe's gating was not timed.** cmp_clk = deciding & ~clk maps to one
sky130_fd_sc_hd__nor2b (Y = !A & B_N) behind the port's buffer, and OpenSTA inferred no
clock-gating check on it, with cmp_clk as a generated clock on its port or without one.
A set_data_check between the gate's pins paired the wrong edges (deciding launched a
clock late against the fall it must precede). Fix: flow/timing.tcl reads the timer's
derated arrivals on the gate's two pins and prints both conditions: deciding settled
before clk falls at the gate, and moving only after clk has risen there.

## DAC and comparator (tapir_cdac, tapir_comp)

**Latch repeated its last decision.** The SR latch's gate capacitance on the
StrongARM outputs depended on the stored bit, so a 0.1 mV input lost to it.
Fix: two inverters between each latch output and the NAND latch.

**Kickback flipped decisions.** The latch pair's Cgd kicked the preamp's outputs
by about 0.1 V, unequally, with only 5 fF on those nodes. Fix: a MIM capacitor on
each, 100 fF and then 200 fF; the 200 fF also cut the noise estimate from 74 to
63 uV.

**Simulator resolved the latch wrongly.** With 0.5 ns steps ngspice gave
inverted decisions at tt for 0.1 mV inputs. Fix: `.options trtol=1` in every deck
that holds the comparator (a 100 ps step limit gave the same decisions at four
times the run time); the latch tail was also slowed to 2/0.3 um.

**Top-plate parasitic over budget.** A 100 um^2 input pair put 322 fF on TOP:
Cp/Ca = 0.29 against 0.2 (R6). Fix: a 52 um^2 pair, Cp/Ca 0.15 to 0.19 over the
corners, at the cost of offset (sigma 1.34 mV against the 0.9 mV target; the
converter's offset row is still met).

**Bench read every decision as 0.** v(vdd) was not saved, so the threshold vector
was empty. Fix: save it and pass the threshold as a number.

**Bench input on a decision's edge.** At VIN = 0.4 V the last trial is 0.11 LSB
from balance, inside the reset pedestal at ff_hot (+0.08 LSB), so the check
against the ideal sign failed there. Fix: VIN = 0.4003 V, at least 0.45 LSB from
every trial's balance.

**LTOP's reset pfet conducted above VDD (R20).** LTOP reaches 1.75 V on a 1.62 V
supply; the lvt pfet with gate and well on VDD then saw VSG = 0.13 V and carried
0.13 to 1.3 uA at ff, 85 C, and cdac_comp at 24.17 mV made a wrong decision. Fix: a
standard-Vt pfet at L = 0.5 in its place (0.013 nA at 1.75 V, ff, 1.62 V, 85 C).

**A well that follows max(VDD, LTOP) leaked into LTOP.** Tried first: the pfet's
well and off-gate on VH, made by two cross-coupled pfets (VDD to VH gated by LTOP,
LTOP to VH gated by VDD) and an inverter from VH. The LTOP-to-VH pfet has at most
0.13 V of VSG: a standard one (0.42/0.5) left VH 0.12 V under LTOP, an lvt one
(0.42/1) made VH follow but carried 2.1 nA into LTOP at 0.03 V (VSG = 0, 1.59 V
across it; 0.1 nA at L = 8), against 0.013 nA with the plain standard-Vt pfet, and
VH's charge came from LTOP. Fix: the plain standard-Vt pfet (above).

**Reset pedestal moved with corner and reference (R19).** The top-plate TG's charge
landed on TOP alone, against REFOUT on the comparator's INN: +0.96 LSB at ff, 1.62 V,
85 C, -0.5 LSB at ff, -40 C and sf, 0.2 LSB for 5 % of VREFB. Fix: INN on TOPR, a
replica of TOP (its TG a copy of TOP's, 32 units to VSS; their place: below).
Cost: TOPR floats, so the input pair carries about 8 % of TOP's step onto it; the
differential attenuation that cdac_comp reads as cp_ca went from 0.14..0.21 to
0.24..0.30 (schematic, CI corners and ff, 1.62 V, 85 C); and TOPR follows the
comparator's slow settling after a large step (+1.4 mV over 7 us after a 0.41 V step
of TOP at ff_hot, TOP itself steady), so cdac_droop with every bit 1 reads 1.90 LSB at
ff_hot (was 0.009) and 1.01 at ff, 1.62 V, 85 C (was 0.45). Not mended (tapir_comp);
near balance cdac_comp's dac_err_lsb stays at 0.26 LSB or less.

**TOPR on the dummy ring coupled to the bit plates.** TOPR's 32 units drawn on the
ring round the sub-arrays read (Magic) 0.68 fF to the bit plates, 1.37 fF to TOP and
0.85 fF to LTOP, whose lines and plates are the ring's neighbours; a TOPR line under
the array 1.6 um from the J band's B9 line, over a VSS shield, still 0.29 fF (Magic's
side halo is 8 um). Fix: a second ring; TOPR's units in the outer one (outer columns,
eight of the top row), its bottom line 8 um from the J band over the widened VSS line
joined to the bottom row's plates: 0.014 fF to the bit plates, 0.05 fF to LTOP.

**The offset trim moved the trip point the wrong way.** The first cut stepped the trim
plates up with the code ((c - 64) u): comp_trim at tt (`--at full=0`, schematic,
2026-12-23) found code 0 and code 127 on the edges of their search windows, and a probe of
TOP and TOPR at code 0 read TOPR 4.8 mV lower and TOP - TOPR 4.5 mV higher, i.e. the trip
point 5.5 mV up. Cause: OUT = 1 when TOP > TOPR and TOP falls as VIN rises, so raising
TOPR lowers the VIN at which the decision turns. Fix: the plates step by -(c - 64) u (the
fine taps below V1, the coarse taps from V1 + 64 u down to VSS); the higher code now
moves the trip point up.

## Benches

**Offset search read a measure out of range.** The comparator's output was read
at the transient's last instant, which `meas ... at=` rejects as out of interval.
Fix: read it 50 ns before the end.

**Search bounds lost between runs.** Vectors made by `let` belong to the current
plot, which each new transient replaces, so a binary search kept in vectors
restarted from stale values. Fix: the bounds are shell variables (`set`), which
outlive the plots.

**The comparator's second stage added as much offset as its first.** Its diode
loads were 3 um^2: preamp 1.13 mV sigma against 0.82 mV for stage 1 alone (30
fixed-seed samples, tt). Fix: loads of 12 um^2 (2/6 and a 1/6 cross-coupled pair):
0.93 mV.

**A larger second-stage pair broke 200 kS/s.** At 160 um^2 its gate capacitance
slowed the first stage's recovery past the 156 ns half clock: 31 LSB at tt. Fix:
the pair back to 80 um^2.

**More preamp gain cost speed.** The cross-coupled pair at 1.1/6 raised the
gain to 16.6 and cost 4 LSB at 200 kS/s. Kept at 1/6: gain 14.7 at tt, just
under R6's 15 (runs/comp_noise.txt).

**Second-stage tail in triode** (VDS - VDSAT -0.03 to -0.05 V). Fix: half its
density.

**cdac_comp reads the bridge's weight error as Cp.** Its cp_ca comes from the
trials j = 4 to 3, which are LSB-side bits through the bridge: the same
comparator read 0.148 before Cb was resized and 0.162 after. Not mended; the
figure is an upper bound of Cp/Ca.

**The reset count read 2 on a good reset at ff_low_hot.** Counting every crossing of
POR_N through VDD/2 after VDD > 0.3 V (design review R21) read 2 at ff_low_hot, 85 C on
the 10 us ramp, where the reset released once. Cause: at VDD = 0.3 V the output stage
carries leakage alone and POR_N sat at 0.154 V, 0.503 of VDD; it fell through VDD/2 at
VDD = 0.3075 V, then rose once at release (1.455 V); the old count, rises only, never saw
the fall. Fix: a fall before the first rise is POR_N settling to reset, not a transition;
every rise, every later fall and a low end still count (`signoff sim signoff/tapir.toml
por --corner ff_low_hot --at tramp=10u,30m`, schematic, 2026-12-22, netlist of commit
6d4ecdc: rises 1, falls 1, releases 1; POR_N and VDD written out from that run's deck).

**The trim's coarse plate settled late at ss_cold.** With 200 fF on each plate (for the
trim's noise at INN) comp_trim at ss_cold read the coarse plate 1 mV short of its tap 150 ns
after TRK fell at code 0: settle_lsb 0.034 against 0.02. Cause: the plate's charge pulls its
tap (K0, 0.33 V) down when the tree joins them, and the tap recovers through the ladder's
~60 kohm with a time constant of ~34 ns; widening the tree's switches from 0.5/0.5 to 2/0.5
changed nothing (0.034). Fix: 135 fF a plate (8 x 8 um); 100 fF read 0.0037 LSB but 9.3 uV
of trim noise at ff_hot, near the 10 uV target.

**The latch's decision wandered at ff_hot.** comp_trim's first cut found each trip point by
the decisions alone and read steps of 0.072 to 0.143 mV at ff_hot (0.086 to 0.089 at tt).
A probe of VIN in 5 uV steps round the trip read OUT flipping back and forth while TOP -
TOPR and the preamp's output fell smoothly (the latch's inputs 0.32 mV apart read 0 where
0.13 mV read 1). Cause: ngspice's resolution of the latch at ff_hot, not the circuit's
charge. Fix: the decisions bracket the trip, and a secant on the preamp's output 2 ns
before the latch fires places it: 0.0871 to 0.0878 mV at ff_hot.

**A repeat count set in the search loop was read as 1.** comp_trim sets each code's
number of halvings in a shell variable and `repeat $n` read it as undefined: ngspice
takes a repeat's count once, when it reads the block. Fix: a `while` on a shell counter.

**Bounds read after a transient came back empty.** comp_trim runs an operating point
first; `let` vectors made after it belong to that plot, and `set lo = "$&mid"` after
the next transient found no `mid`, so the bound went empty. Fix: each vector that a
later analysis needs is copied to a shell variable before that analysis runs.

**The trim's noise estimate cannot cut the trim capacitors out.** .noise of the floating
INN with the two Ct and again with them set to 1e-21 F read 26.4 and 26.8 uV: without
Ct, INN is lighter and the comparator's own noise on it larger, so the difference is not
the trim's. Fix: each plate's noise and their difference's give the sum's variance,
referred to INN by Ct/C(INN) from an AC run of the same node (benches/comp_noise.sp).

## Reference buffer (tapir_refbuf)

**Loop bench could not find the core.** signoff includes only the cells that a
deck instantiates, so a deck with only tapir_refbuf_core failed with an unknown
subcircuit. Fix: the loop bench also holds a closed tapir_refbuf, which gives the
supply current, the DC error and a closed-loop cross-check.

**Low DC gain at ff_hot in the first cut.** The mirror output was nearly in
triode (mirror W/L 2.5 at VSG 0.87 V against the second stage's 0.56 V): 47.6 dB
and 5.1 mV of error. Fix: mirror W/L 5, giving 54.6 dB and 2.4 mV.

**Output noise of 72 uV in the first cut.** A 20 uA first stage with a 6.8 pF Cc,
and the 1:13 sink copying the bias diode's noise onto REFOUT. Fix: 40 uA first
stage, Cc 11.6 pF and an RC filter on the sink's gate: 50 uV at tt (.noise
estimate).

**Phase margin above 90 degrees.** Doubling Cc without changing Rz put the zero
below the unity-gain frequency (97 to 106 degrees, closed-loop bandwidth down to
3.5 MHz). Fix: Rz from 3.0 to 1.76 kohm.

**Loop gain 54.6 dB at ff_hot (R11).** The output device's VSG falls to 0.38 V
there, which squeezed the simple mirror's output (first stage 34 dB), and the
divider's 11.5 kohm loads the class-A output; REFOUT sat 1 to 3.5 mV above VREF.
Fix: a telescopic first stage with a wide-swing cascoded lvt mirror, the output
device at L = 0.8, the tail at 30 uA: 84.1 to 98.8 dB (runs/refbuf_loop.txt).

**PMOS cascode in triode at ff_hot.** The first cascoded cut (cascode L = 0.5)
gave 77 to 80.8 dB; the first stage alone held 52 dB at ff, 85 C. Fix: cascode W/L 160/1 and its gate bias retuned.

**Cascode-bias current source out of saturation at 85 C, 1.62 V** (-0.023 V).
Fix: the pfet bias legs at half density and the cascode-bias diode 1.5/8.

**200 kS/s lost at ss_cold with the telescopic buffer.** The first telescopic
cut took IBC, the comparator's 10 uA, as a 4x copy of the 2.5 uA PMOS bias diode.
At ss, -40 C that copy came short (its VSD shrinks as the comparator's bias node
rises), the comparator's preamp slowed and channel 6
read 16 LSB off at 200 kS/s (speed_stretch; 100 kS/s still 1 LSB). A smaller Cc
(9 pF) changed nothing. Fix: IBC from a leg of its own, a unit copy into a
1.25 uA/um lvt diode and a 1:1 PMOS copy: 1 LSB at 200 kS/s, ss_cold
(`signoff sim signoff/tapir.toml convert --corner ss_cold`, schematic, extracted
DAC core); loop figures unchanged (refbuf_loop at tt, ss_cold, ff_hot).

## Multiplexer (tapir_mux8)

**Small margin on the switch resistance.** A 10/0.35 um lvt gate measured
1.74 kohm at 0.9 V at ss_cold, 13 % under the 2 kohm limit. Fix: the pfet widened
to 16 um: 1.20 kohm.

## Sixteen-channel benches (tapir_mux16, signoff/tapir16.toml)

**The gate-overlap bench ran for over 12 minutes.** Its 164 us transient at `.tran 0.1n`
had not ended after 12 minutes at tt. Cause: ngspice takes tstep as the largest time step
when it is below a fiftieth of the run, so 0.1 ns forced 1.6 million steps. Fix: `.tran 5n`;
the sources' breakpoints and the truncation-error control still resolve every edge: 50 s.

**The crosstalk bench read the reset's edge, not the sampled input.** Read where RST_TOP
falls through vdd/2, VIN after a full-scale neighbour and after a zero one differed by
0.27 LSB at 10 kohm and 0.21 LSB at 20 kohm (tt), where a source that settles in 60 time
constants leaves nothing. Cause: half a nanosecond into RST_TOP's edge its feedthrough
already moves VIN by 0.1 to 0.5 mV, and that slope was read at points of two runs whose time
steps differ; a nanosecond earlier both runs stood within 1 uV. Fix: VIN is read where
RST_TOP's fall starts (c4).

**The healthy multiplexer read as overlapping at ff_hot.** gate_overlap gave -0.02 ns at
ff, 85 C, 1.98 V, each time from the old gate itself. Cause: two faults of ngspice's
measures, both on the old gate's fast falling en line. `meas ... when v(en)=0.35 fall=1`
returned the end of EN's edge (c5 + 0.5 ns, where en was still 0.91 V) for a crossing that
lies 30 ps later between two time points; and `meas max ... from=` takes in the time point
before from, still above the threshold. Fix: the bench reads both gates on the time points
themselves with vector arithmetic (last point on, first point on, any point on in the
window), to within one step (10 to 40 ps) on the edges.

**The fault patch applied with fuzz 2.** Its first hunk carried two NAND3 lines of leading
context and none trailing, which GNU patch matches only with fuzz. Fix: one hunk from the
first changed line to the last, its only context the two NAND3 lines between them.

**The leakage bench lost its figures.** Vectors made by `let` after an operating point
belong to that point's plot, which `destroy` drops before the next one. Fix: the vectors are
made before the first `op` and written by index (as mux16_block does).

## Power-on reset (tapir_por)

**Divider of unequal widths.** Units of 1 and 4 um put the tap above 2/3 of VDD
(narrow devices have another threshold); unequal lengths (16 and 4 um) drifted
apart with temperature and raised the trip by 250 mV at 85 C. Fix: identical unit
devices, the current density set by how many units sit in parallel.

**Reference too dependent on the supply.** A pfet source with VSG = VDD gave vref
a slope of 0.2 to 0.37 V/V; the comparator then had little gain and the up and
down trips of a DC sweep were 200 to 340 mV apart. Fix: vref's length retuned
against the 1:16 pair.

**False early release on the 10 us ramp.** POR_N rose at 0.98 V and released
twice: vref lagged while 0.1 uA charged about 180 fF of gates. Fix: a gate
capacitor from VDD to vref.

**Divider units of 1/4.** A 1/4 pfet_01v8_lvt unit (VT sigma 5.4 mV) put 5 mV of release
sigma on the top unit alone. Fix: 2/8 units (16 um^2, 2.7 mV); L = 8 also keeps DIBL out of
the ratio.

**Late release at ss, -40 C on the 10 us ramp.** The divider units carry only nA,
so the tap lagged by 80 mV and release came 150 mV late. Fix: an
accumulation-mode pfet capacitor divider with the DC fraction.

**Late release at 85 C on the 10 us ramp.** About 50 mV late: the comparator was
slow. Fix: tail current doubled.

**Trip bench by DC sweep.** Under signoff's solver settings a DC sweep reported
the up and down trips swapped (negative hysteresis); plain ngspice on the same
file did not: continuation through a bistable circuit depends on the solver.
Fix: the trip bench ramps the supply up and down in a slow transient.

**Self-biased bias trial stuck.** A self-biased bias current settled in a
high-current state (14 uA, one nfet in triode). Dropped from the first cut.

**Release out of the window at the skewed kit corners.** The first cut released
at 1.09 to 1.14 V at sf and 1.60 to 1.65 V at fs (above a 1.62 V supply at fs,
-40 C: no release at all). Cause: vref's bias came from a pfet_01v8_lvt source,
whose threshold moves about 0.14 V at the skewed corners in the same direction
as the nfet's own VGS. Fix: vref's bias from four series nfet_01v8_lvt with
their gate on the divider tap, so that at the trip the bias depends on the nfet
and the divider ratio alone: 1.24 to 1.51 V over tt, ss, ff, sf, fs x -40, 85 C
(runs/por_trip_table.md).

**Self-biased nfet reference (a beta multiplier with a triode nfet as its
resistor).** With the resistor's gate on the reference's own gate line the loop
reduces to a ratio condition and sets no current; with its gate on a second
diode it lacked headroom at -40 C and stayed in its start-up state at 1.35 V.
Dropped for the open-loop bias above, which has no wrong stable state.

**Bias nfet stack with its gate at VDD.** The trip fell 0.7 mV/K and fs at -40 C
reached 1.552 V. Fix: the gate on the tap.

**vref diode of 0.5/12.** The release spread from 1.46 V (fs, -40 C) to 1.27 V (sf,
85 C). Cause: the nfet_01v8 VT corner (+-27 mV) is the main term of that spread, then the
bias's nfet_01v8_lvt VT and the pfet_01v8_lvt's. Fix: 2 x 1/12 in series as one diode (the
kit's nfet_01v8 bins stop at L = 20): 1.45 to 1.32 V; 2 x 1/16 put the trip at 1.48 V,
3 x 1/12 at 1.55 V.

**Tail biased before vref at turn-on.** With the bias on the tap and vref fed by
two units, the comparator's tail came up first and POR_N rose falsely near
0.93 V on the slow ramp (tt and fs, -40 C). Fix: vref gets four units, the whole
bias current.

**Kit model bin.** nfet_01v8 W = 0.42, L = 20 stops the ss corner with a fatal
"Pclm not positive". Fix: W = 0.5 for the long nfets.

**Tap stuck on a falling supply.** The bias gates on the tap spoiled the
capacitive divider; at sf, -40 C POR_N never fell. The capacitor divider was then
a 5.75/4 top with a 2/4 bottom. Fix: a larger top capacitor and no bottom capacitor (the
bias gates are the bottom).

**Late release on the 10 us ramp (1.45 to 1.62 V).** The tap lagged on the fast
ramp, the standard-threshold bias turned on late, and a capacitor on the bias
node slowed the tail. Fix: lvt bias devices, top capacitor W = 24, two units
into the bias node, its capacitor removed.

**Response 0.23 to 0.25 us at 85 C.** The tail was too small. Fix: tail doubled.

**Early release at ff_hot, 85 C.** vref lagged and the 10 us ramp released
50 mV early (1.27 V). The vref push capacitor was W = 3. Fix: W = 4.5,
then back to 3.75, since 4.5 slowed the response to 0.21 us.

**Shorter tail devices.** L = 2 or 3 to speed the ss_cold, 85 C case made the
tail beat vref, with releases on the 10 us ramp up to 106 mV early. Reverted.

**The second cut leaves its window under mismatch (R10).** 30 fixed-seed samples:
at fs, -40 C, 10 us ramp 15 of 30 release above 1.525 V (up to 1.590 V); at sf,
85 C, 30 ms ramp 11 of 30 below 1.225 V (down to 1.162 V). Cause: the
pfet_01v8_lvt bias and load mirrors (about 21 mV each, 1 sigma at the supply) and
the 1/1 um comparator input (12 mV), amplified because vref tracks tap (about
3 mV of trip a mV of offset). Record: runs/por_mismatch.md.

**A third cut released early on ramps between 10 us and 30 ms.** Larger matched
devices met the mismatch target, but vref carried 88 um^2 of gate: on 10 us the
capacitor from VDD carried it, on 30 ms the 0.15 uA bias, and on 20 to 50 us
neither, so the pair tripped early (1.085 V and two releases on 50 us at tt).
The specification's two ramps did not show it; the brown-out deck's 20 us ramp
did. Fix: not kept (runs/por_trip_table.md).

**False release at low supply.** Larger pair or load units, or a larger capacitor
on pb, released POR_N at 0.5 to 0.9 V; once, leakage of the short output pfet
lifted POR_N at 0.54 V (sf, -40 C). Fix: the output pfet at L = 1.

**Chatter at release.** A fast hysteresis switch kicked tap and the kick reached
the comparator's output: POR_N fell and rose again (1 sample in 30, 30 ms ramp,
85 C). Fix: the switch at L = 4.

**A tail switch gated by vref** raised the comparator output's low level and
chattered. Dropped.

**The second cut's release spread (R10), traced.** Moving each device's VT by one
sigma alone: the pfet_01v8_lvt mirror into vref (21 mV of release), the load
mirror (18 mV) and the 1/1 input unit (16 mV) made most of the 34 mV sigma (tt,
25 C, slow ramp); the nfet_01v8 VT corner (+-27 mV), only half undone by the
nfet_01v8_lvt bias, moved the trip +-72 mV, the pfet_01v8_lvt corner +-30 mV, and
the trip fell 73 mV from -40 to 85 C. Fix (fifth cut): a 1 : 64 input of four
series 2/2 units, a wider vref diode (2 x 1/12 in series), 0.42/10 mirror units,
a 2/4 load, 2/8 divider units: 14 to 15 mV sigma, fs, -40 C to sf, 85 C 1.45 to
1.32 V (runs/por_trip_table.md, runs/por_mismatch.md); with 1 : 64 the trip falls 15 mV
from -40 to 85 C at tt.

**Larger load mirror, chatter on 20 to 26 us ramps.** Loads of 1/8 and 2/8
(pfet_01v8_lvt) left dm behind the tail as the bias turned on: POR_N rose twice
at 1.08 to 1.25 V. Fix: 2/4.

**Standard-VT load.** A pfet_01v8 load left co too little room at low supply:
POR_N rose at 0.63 to 0.86 V on slow ramps. Fix: the load stays lvt.

**Longer bias mirror units, late release on 10 us.** Units of 0.5/16 or
0.42/20 put twice the gate on pb and the bias turned on late: release 1.54 to
1.57 V (tt, 25 C; ss and fs, -40 C); 0.42/16 gave 1.51 to 1.52 V at ss and fs, -40 C.
A pb capacitor to VSS did not speed the 10 us release either. Fix: 0.42/10, the old units'
gate area (0.42/20 would have halved the mirror's share of the release sigma again).

**Input stack on the capacitive divider.** The 16 um2 input stack added to the
divider's bottom, so tap lagged on fast ramps: 1.49 to 1.55 V on 10 to 26 us
against 1.39 V slow; at W = 9 tap ran at 0.55 to 0.58 of VDD on the 10 us ramp. Fix:
XCT W = 33 (44 released 70 to 90 mV early).

**Hysteresis below 60 mV.** With vref following tap less, one hysteresis unit
gave 46 to 69 mV. Fix: two units.

**False release at 0.54 to 0.74 V under mismatch, 10 us ramp.** Before the bias
is up, co only leaks: it sat at 0.64 VDD with the larger load (1 sample of 30, tt,
-40 C) and at 0.77 VDD, read low by the Schmitt stage (1 of 30, tt, 25 C). Fix: an
accumulation-mode capacitor from VDD to co (XCO 1/2; low_max_v 0.11 V for the first sample,
and the 10 us release 10 to 22 mV later) and the Schmitt stage's nfets at W = 1.

**Chatter at release, again.** With two hysteresis units, the 0.42/0.35 switch's
step kicked tap 64 mV up and back while vref followed; POR_N fell 3 us after
release and rose again (1 sample of 30, tt, 85 C, 30 ms). Fix: the switch at
0.42/4, still a pfet gated by y; at L = 4 it also leaks less into h when off (fs, 85 C: slow
release 1.40 V at L = 0.35, 1.47 V at 4).

## Drawn DAC core (layout/tapir_cdac.py)

**Metal 2 spacing at the top supply lines.** The first DRC run failed KLayout m2.2
and Magic met2.2 in 28 places. Cause: the via2 landing pads (0.37 um) on the top
supply lines stood on a 0.4 um pitch. Fix: a 0.5 um pitch.

**Bridge sized from a guess.** Cb was first drawn at W = 4.14 um for a guessed
2 fF on LTOP. The extraction gave 11.2 fF (wire, pads and the reset TG), a unit's
own top-to-bottom stray of 0.37 fF and 0.97 fF of wire from LTOP to TOP beside Cb.
Fix: Cb + C_LT = (32 (Cu + s) + Cp,LTOP)/31 with those figures, Magic's
metal-4-over-capm terms left out (R15): W = 4.105 um
(runs/cdac_unit_extraction.md).

**The split moved a code at tt.** After tapir_cdac was split into the core and
tapir_cdac_drv, convert at tt on the schematic read IN3 (0.396 V, 449.9 LSB of the
buffered reference) as 450 against the ideal 449: 1 LSB, where the run before the
split read 0. Cause: the core's schematic lost the 10 fF and 5 fF wire estimates
on TOP and LTOP (a drawn cell carries no ideal elements; its extraction holds the
wires), so the LSB side weighed a little more, and IN3 sits 0.1 LSB from a code
edge. Not mended on the schematic: the whole-circuit rows now simulate the
extracted core.

**Hold-node droop from the comparator's input, not from leakage.** With every bit
at 0 after sampling (TOP 0.44 V below VREFB), TOP drifted by 1.8 LSB over 6.9 us
at ff_hot (bench cdac_droop). With tapir_comp's input replaced by 30 fF it drifted
0.006 LSB: the reset switch's leakage (R1's concern) is negligible; the drift is
the comparator's input capacitance settling after a large step (its input pair
far out of balance). In a conversion TOP is that far from VREFB only during the
first trials, and the whole-circuit rows are met; kept as a record
(runs/cdac_droop.txt), not mended.

## Behavioural model (tapir/model.py)

**Cp/Ca against the MSB half alone.** The first model_sndr run printed Cp/Ca 0.21 at
tt, against 0.147 from the cdac_comp block run. Cause: Ca was taken as TOP's direct
capacitance to the plates, which leaves out the LSB half that reaches TOP through
the bridge. Fix: (Ca + Cp)/Ca is the inverse of the network's input gain, TOP's
change per volt on every plate together: 0.172 at tt. The 0.025 left is the
comparator's input capacitance: 170 fF from .ac at its operating point (the model's),
against what a trial's step in cdac_comp implies, about 140 fF. It scales only the
referred noise, not a code.

**Agreement on a code edge.** model_agree at tt reads channel 2 (0.270 V, 307.20 LSB
of the buffered reference) as 306 where the transistors read 307; the model's DAC level
for code 307 is 307.25, from the extracted weights (bit 4 is 16.12 LSB). Near balance
the model's TOP agrees with cdac_comp's transistors within 0.02 LSB, so the 0.05 LSB
between them at this code is below what either resolves: 1 LSB, inside the row
(ss_cold and ff_hot: 0). Kept.

**The ratiometric fractional shift.** The search read the thermistor's fractional code
0.16 to 0.25 LSB lower for each 5 % rise of the reference. Cause: the top-plate reset
pedestal follows VREFB (cdac_comp at tt: -0.27, -0.05, +0.14 LSB at 0.855, 0.9,
0.945 V), and a pedestal above zero lowers the code. The row (whole codes, 1 LSB) is
met; the model takes the pedestal at 0.9 V only. Not mended. (Mended since in the circuit: the
comparator's other input is TOPR, TOP's replica, and the pedestal lands on both; R19.)

**The model's trials missed cdac_comp's by 0.55 LSB once INN was on TOPR.** With the
comparator's input capacitance on TOP and TOPR each to VSS, model_sndr at tt
(schematic core) printed cp_ca 0.161 and trial_resid_lsb 0.547 against cdac_comp's
cp_ca 0.261; the codes still agreed (model_agree 0 LSB). Cause: part of the input
capacitance couples INP to INN through the pair's common source; with INN on a
floating node that part carries TOP's steps onto TOPR and shrinks the difference that
the comparator sees. Fix: comp_cin also reads that coupling (cmp_cx_ff, the current
that INP's AC drives into the held INN) and the model puts it between TOP and TOPR:
cp_ca 0.257, trial_resid_lsb 0.015 at tt.

**The gain trim's step moved 8 % over temperature.** The first trim pair's tail was a lone
nfet W 1.6, L 2 beside the input pair's tail of three W 4 units (same L, same gate): the pair
currents' ratio went 0.124, 0.130, 0.134 at -40, 25, 85 C (tt), and with it the trim's ends,
-2.47, -2.57, -2.65 mV at code 0. Cause: the narrow device's threshold and mobility move
otherwise than the wide units'. A W 4, L 6 device (-7.5 %) and three W 4, L 2 units in series
(-3.9 %) moved the other way. Fix: the input pair's tail as nine W 1.5 units and the trim
pair's as a tenth alike: ratio 0.1195 to 0.1199 over -40..85 C, the trim's ends within
0.017 mV of 25 C, 1.8 V at each corner (`signoff sim benches/design.toml refbuf_trim`).

**The gain trim's switches added 9.5 % to REFOUT's noise at ss_cold.** Minimum standard-Vt TGs
in the tap trees measured 2.5 Mohm at ss, -40 C, 1.62 V (0.88 V passed); their noise on the
trim pair's gates, kT/C of the gates' 0.15 pF, was uncorrelated between the two trees even
with both gates on one tap: 18 uV of REFOUT's 52 (.noise, 10 Hz to 1 GHz; 47 uV untrimmed).
Fix: lvt TGs (27 kohm there; their off gates sit 0.7 V beyond the taps, so no leakage) and a
1.25 pF MIM across the two gates, which bounds the noise between them to kT/C of 1.25 pF and
makes FB's swing reach both gates alike: 48.3 uV at ss_cold (+2.6 %).

**The gain trim's ladder drew 5.2 uA.** With elements of L 8.25 (9.8 kohm, 22 under the tapped
chain) the ladder carried 4.3 uA at tt but 5.21 uA at ff, res low, -40 C with VREF at its +5 %
step (0.945 V), over the 5 uA it may take (`signoff sim benches/design.toml refbuf_trim
--corner ff_cold --at vref_v=0.945`). Cause: the body's temperature coefficient and the low
res corner together take 17 % off the ladder's resistance. Fix: L 9.5 (11.2 kohm), step
unchanged as it is a ratio: 4.59 uA there, 3.76 uA at tt.

**A half-area input pair cost the trim's range.** Tried once the trim was in: the stage-1
pair at 13/2 in place of 26/2 halved the input coupling (cmp_cx_ff 106 -> 55 fF) and Cp/Ca
(0.26 -> 0.14 at tt) and the floating TOPR's drift at ff_hot (1.85 -> 0.92 LSB), but the
comparator's offset sigma rose from 1.44 to 1.80 mV at VIN (30 samples, tt), 3.1 sigma of
the trim's +-5.5 mV, and the noise at INP rose as much as the lower Cp/Ca gained
(runs/comp_pair_mend.md). Not taken. Open: a mend that cuts the coupling without the area
(the pair's Miller Cgd, a cascode), or a trim range past 6.4 mV.


## Drawn multiplexer (layout/tapir_mux16.py)

**LVS: OUT lacked all 32 TG drains.** The first LVS run found every TG drain on a
net of its own. Cause: each metal 2 line is drawn over the span of the vias registered
on it, and the drains' via1 onto OUT were drawn but not registered, so OUT's line
covered only its pin. Fix: the TG registers its drain's via on OUT.

**Implant spacing (KLayout nsdm.1, psdm.1).** 47 places under 0.38 um: the NAND3
stack's and the inverter's implants 0.1 um apart in the n-row and 0.05 um in the
p-row, and each TG well tap's nsdm 0.3 um from the next slice's nfet. Fix: one
implant over the NAND3 and the inverter in each row; the tap moved 0.1 um left.

**Bench read nothing: "indexing a scalar".** mux16_ron took the supply from a first
operating point into `vector(1)` and read it as `vd[0]`; ngspice holds a one-element
vector as a scalar and refuses the index. Fix: read it as `vd`.

**C_OUT over its 200 fF budget on the extraction.** The first drawing (outer source
ends of 0.29 um, the TG wells' VDD line 0.24 um beside OUT) gave 214 to 229 fF in
mux16_block against 135 to 149 fF on the schematic. Magic put 79.6 fF of wiring on
OUT: 49.1 fF to the inputs, inside the TGs (the IN strips 0.375 um from OUT's along
26 um of finger a channel), 10.7 fF to VDD, 17 fF to the slices' EN and ENB. Tried: a
free track beside OUT (-3.2 fF in all: the coupling moved to the TG wells and the next
lines); the wells tied to VDD by a riser a slice in place of the line (-1.2 fF); the
outer source ends drawn 0.59 um (IN-OUT 49.1 to 38.4 fF, -9.6 fF with the longer bus;
taken, with the drawn as/ps in the schematic). Now 65.6 fF of wiring, C_OUT 200.2 to
214.6 fF. Cause of the rest: OUT's drain strip beside the sources and gates of
two-finger 10/0.35 and 16/0.35 um gates, tapir_mux8's sizes. Fix: both gates at 0.8 of
those, lvt 8/0.35 and 13/0.35, which R1's Ron budget allows (1546 ohm at ss_cold against
2 kohm): C_OUT 164 to 176 fF extracted (runs/mux16_block.md, commit a6b95ae).

**A narrower TG nfet for less leakage: not taken.** The fifteen off gates' leakage is their
nfets' (VGS = 0; the pfets' gates sit 0.67 V or more above IN and OUT), and it limits the
source impedance that the datasheet states (runs/mux16_source_impedance.md). Tried: the
nfet at 5/0.35 in place of 8/0.35 (2 x 2.5 um drawn, 2026-12-23, on the tree of commit
d9827ee with that change, not committed): the leakage into a selected input at ff_hot fell from 3.91 to 2.47 nA
(extracted), but the largest Ron from 0 to 0.95 V rose to 1877 ohm at ss_cold (extracted;
1733 on the schematic, whose single W = 5 device sat in another model bin than the drawn
2.5 um fingers; the schematic now holds each TG half as its two drawn fingers, m = 2), 6 % inside R1's 2 kohm, and the impedance at which the leakage stays 30 %
inside its row would move only from about 20 to about 35 kohm, where the crosstalk is
still far inside its row. Kept: 8/0.35.

**gate_overlap gave no value on the drawn multiplexer.** The deck read the gate lines as
v(xdut.xcK.en) in its control section; signoff renames such probes to the extraction's
xdut.xcK_en on .save lines only, so every run failed on an unknown vector. Fix: B sources
in the netlist take the lines by name (renamed alike) and the control reads the B
sources' nodes.

**The enable-gating fault could not reach the row.** As a patch of
spice/tapir_mux16.spice it changed the schematic, but tapir16.toml simulates the drawn
multiplexer's extraction, which the patch leaves alone; and under a drawn fault the
extraction's inner nets lose the schematic's names, so the bench lost its gate lines
(singular matrix on an unnamed node). Fix: the fault is drawn (the NAND3s' EN input on
their L line, build = "make layout"), and layout/tapir_mux16.py labels each slice's gate
lines with the schematic's flattened names (text, no pin), which LVS accepts.
