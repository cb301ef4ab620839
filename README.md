# tapir-monitor

tapir-monitor is a 10-bit, 100 kS/s ratiometric monitoring ADC channel for a sensor-readout
chip in SKY130, on 1.8 V devices (supply 1.62 to 1.98 V, -40 to 85 C). It watches supply
voltages and NTC thermistors through an 8-to-1 multiplexer. One buffered reference node,
REFOUT, biases the off-chip thermistor divider and is the DAC's reference and the
comparator's common mode, so an error of the reference cancels in the thermistor code
instead of becoming a gain error. The channel is five transistor-level blocks (lvt
multiplexer, bottom-plate split-capacitor DAC with its switches, preamplifier and
StrongARM comparator, Miller reference buffer, MOS-only power-on reset) and the SAR logic
in SystemVerilog, which ngspice co-simulates through d_cosim.

State: every block at transistor level; the DAC's core (unit array, bridge and
switches) is drawn by a gdstk script, checked by the kit's KLayout and Magic DRC and by
netgen LVS, and its capacitance-only extraction is what the whole-circuit benches
simulate. The other blocks are schematics with junction areas and estimated wire
loads. The SAR logic releases its reset through a two-flop synchroniser; its
self-checking Icarus bench with a reset test (tb/) and its OpenROAD flow on sky130hd
(flow/, timed at the kit's slow and fast corners with a 5 % derate) are built, and their
rows met in `signoff sim` and in the clean copy of a faults run (runs/reset_sync.md,
runs/sar_flow.md), not yet in the full run of the results table. Three planted faults
are caught (a reset slip, a unit on the wrong bus of the drawn core, and the logic's last
decision ignored). The behavioural model and its planted fault are not built yet;
`signoff/pending` lists these,
every row not yet met, and the reset's two budgets of design review R3 that are still
missed (its response on a 10 us ramp and its process spread at 85 C).

## Block diagram

```
 VREF 0.9 V ──►┌──────────────┐ REFOUT pin ──┬── 20 pF ── 10k ──┬── IN7 (thermistor)
 IBIAS 10 uA ─►│ tapir_refbuf │──────────────┤                  NTC 10k, B 3435
               └──────┬───────┘ IBC 10 uA    │ VREFB = VCM
 IN0..IN7 ──►┌────────────┐ VIN ┌────────────┴─────┐ TOP ┌────────────┐ CMP
             │ tapir_mux8 │────►│ tapir_cdac       │────►│ tapir_comp │─────┐
             └─────▲──────┘     │ 5+5 split array  │     │ preamp +   │     │
                   │ EN[7:0]    └──▲───────────────┘     │ StrongARM  │     │
                   │      TRK RST_TOP B[9:0]             └─────▲──────┘     │
               ┌───┴───────────────┴───────────────────────────┴ CMP_CLK ─┐ │
 CLK 1.6 MHz ─►│ tapir_sar (SystemVerilog, d_cosim through bridges)       │◄┘
 HOLD SEL[2:0]►│ DATA[9:0] VALID                                          │
 ┌──────────┐  │                                                          │
 │tapir_por │─►└──────────────────────────────────────────────────────────┘
 └──────────┘ POR_N
```

| file | block |
|---|---|
| spice/tapir_mux8.spice | 8-to-1 multiplexer, nfet_01v8_lvt + pfet_01v8_lvt transmission gates |
| spice/tapir_cdac.spice | the DAC's drawn core: 5+5 split array of cap_mim_m3_1 units, bridge, lvt switches, top-plate reset (the schematic that LVS compares) |
| spice/tapir_cdac_drv.spice | the DAC's drivers (schematic): input inverters, break-before-make, per-bit NOR3 drivers |
| layout/tapir_cdac.py | gdstk script of the drawn core: common-centroid sub-arrays in a dummy ring, Cb from the extraction, the switch rows (`make layout`) |
| spice/tapir_comp.spice | two-stage preamplifier, StrongARM latch, SR latch |
| spice/tapir_refbuf.spice | two-stage Miller follower, pfet_01v8_lvt second stage; bias for the comparator |
| spice/tapir_por.spice | MOS-only, temperature-compensated power-on reset with hysteresis |
| spice/tapir_top.spice | the channel: the five blocks, the logic's d_cosim instance and its bridges |
| rtl/tapir_sar.sv | SAR logic: two-flop reset synchroniser, start-up wait, 16-clock conversion, channel scan or hold |
| rtl/tapir_sar_cosim.sv | the logic with one input and one output vector, for d_cosim |
| tb/tapir_sar_tb.sv | the logic's self-checking Icarus bench around a behavioural DAC and comparator, with the reset test (benches/sar_logic.sh) |
| flow/ | the logic in the kit's stock OpenROAD flow on sky130hd: config.mk, tapir_sar.sdc (3.2 MHz), run.sh, and timing.tcl for the routed block at each corner (benches/sar_flow.sh) |
| benches/*.sp | ngspice decks: the rows' benches (signoff/tapir.toml) and design benches (benches/design.toml) |
| tapir/ | Python: gm/ID and delay tables, raw reader, measurements, results table |
| signoff/ | tapir.toml (every row of the specification), cdac.toml (the drawn core alone), the locked limits, pending |
| doc/ | datasheet.md (first cut), design_review.rst (one line a review finding), failures.md, plots |

Interface of the channel (spice/tapir_top.spice):

```
VDD VSS        supply, 1.62 to 1.98 V
VREF           reference input, 0.9 V nominal
IBIAS          10 uA bias input
CLK            16 x the sample rate (1.6 MHz for 100 kS/s)
HOLD SEL2..0   HOLD = 1 converts channel SEL only; HOLD = 0 scans 0..7
IN0..IN7       inputs, 0 to REFOUT
REFOUT         buffered reference pin (thermistor divider, 20 pF)
D9..D0 VALID   result and its strobe (the logic's outputs)
POR_N          the reset's output
```

## Results

![convert bench at tt](doc/plots/convert_tt.png)

doc/plots/convert_tt.png (`python3 -m tapir.plots`, from the convert run at tt of the
run named in the table): REFOUT through the start-up wait and the eight conversions,
kicked by the DAC's trials and by the top-plate reset when the input changes from
IN7 to IN0 at the end, and each code against its ideal code.

Every row of the specification, from one whole run of `signoff run signoff/tapir.toml`
(the run and its date are in the last column). "schematic" means the block netlists in
spice/ with junction areas and estimated wire loads; "extracted DAC core" means that
the run simulated Magic's extraction of the drawn tapir_cdac (build/gds/tapir_cdac.gds,
capacitance only) in place of its schematic, read from the cells of each run. No
figure here comes from the model yet.

<!-- results: generated by python3 -m tapir.results; do not edit by hand -->
| row | limit | worst | unit | where | status | from | run |
|---|---|---|---|---|---|---|---|
| function_tt | ≤ 2 | 1 | LSB | tt | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| voltage_reading | ≤ 2 | 1 | LSB | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| ratiometric | ≤ 1 | 1 | LSB | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| startup_release | 1.2 to 1.55 | 1.466 | V | ss_cold temp=85 tramp=10u | met | schematic | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| startup_once | 1 to 1 | 1 | count | ff_hot temp=-40 tramp=10u | met | schematic | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| startup_first_conversion | ≤ 2 | 0 | LSB | ff_hot temp=-40 | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| loaded_reference | ≥ 55 | 67.17 | deg | ff_hot | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| offset | -8 to 8 | 4.194 | LSB | tt, 3sigma of 30 samples | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| dynamic_range | ≥ 56 | — | dB | — | pending: not built: the Python model of mismatch, offset, noise, kT/C and settling, and its bench model_sndr, come with the model | — | — |
| dynamic_range_stretch | ≥ 59 | — | dB | — | stretch, not measured: its bench is not built | — | — |
| model_agreement | ≤ 1 | — | LSB | — | pending: not built: the model and its bench model_agree come with the model | — | — |
| power | ≤ 400 | 278.6 | uA | tt | met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| speed_stretch | ≤ 2 | 1 | LSB | ff_hot fsample=200k | stretch, met | schematic, extracted DAC core | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| logic_bench | ≤ 0 | — | count | — | pending: not built: the logic's self-checking Icarus bench with the reset test (bench sar_logic) | — | — |
| logic_setup_slack | ≥ 0 | — | ns | — | pending: not built: the logic's OpenROAD flow on sky130hd (bench sar_flow) | — | — |
| logic_hold_slack | ≥ 0 | — | ns | — | pending: not built: the logic's OpenROAD flow on sky130hd (bench sar_flow) | — | — |
| logic_route | ≤ 0 | — | count | — | pending: not built: the logic's OpenROAD flow on sky130hd (bench sar_flow) | — | — |
<!-- results: end -->

The offset row is the mean ± 3 sigma of 30 fixed-seed mismatch samples at tt; the
others are the worst over the corners (tt: 1.8 V, 25 C; ss_cold: ss, 1.62 V, -40 C,
resistors and capacitors high; ff_hot: ff, 1.98 V, 85 C, low) and, where the row
says so, over -40 and 85 C and the 10 us and 30 ms supply ramps.

The drawn core alone (`signoff run signoff/cdac.toml`: KLayout and Magic DRC, netgen
LVS, a capacitance-only extraction and the bench cdac_weights on it at tt, ss_cold and
ff_hot; extracted):

<!-- cdac: figures typed in from the run named below -->
| row | limit | tt | ss_cold | ff_hot | status | from | run |
|---|---|---|---|---|---|---|---|
| bit_weight (worst bit's weight against its binary value) | ≤ 0.5 LSB | 0.140 | 0.133 | 0.154 | met | extracted | make test in .ci/run, 2026-12-22, commit c7cfe16 |
| feedthrough (TOP's step from the gate lines, R14) | ≤ 0.3 LSB | 0.0009 | 0.0008 | 0.0123 | met | extracted | make test in .ci/run, 2026-12-22, commit c7cfe16 |

DRC (KLayout and Magic) clean, LVS match, both faults of the configuration caught
(a B8 unit on B7's bus: LVS, and bit_weight); SIGNOFF PASS for signoff/cdac.toml.
<!-- cdac: end -->

Records outside CI, in runs/, each with its date and commit (schematic unless it says
otherwise): the switches' on-resistance (mux_ron.txt, cdac_ron.txt, design review R1),
the buffer's VDS − VDSAT margins at 1.62 V (refbuf_margin.txt, R2), REFOUT settling
after the worst trial (refbuf_step.txt), the reset's trip over the kit's process
corners and its cuts (por_trip_table.md, R3), the crossings of every block's shortest
bench with the hold-node droop and the whole channel at two of them (crossings.md,
R1), the brown-out conversions (brownout.md, R5), the reset's release under mismatch
(por_mismatch.md, R10: 1.274 to 1.490 V in every sample), the offset's 30 samples
at three corners (offset_corners.md, R11: largest 3-sigma bound 4.24 LSB against
6.4), the thermistor input's fractional code at the
bench reference's +5 % and -5 % (ratio_search.md, extracted DAC core: it moves by
at most 0.25 LSB) and one MIM unit's extraction with its stray terms (cdac_unit_extraction.md,
R15). doc/design_review.rst gives each finding of the design review its fix and the
test or run that covers it; doc/failures.md notes each design failure met.

## Set-up

The machine provides ngspice 45 (with d_cosim), Icarus Verilog, Magic, netgen,
KLayout's Python ($PYTHON_EXE, for `make layout-plot`), `signoff` and the SKY130
kit under PDK_ROOT (/opt/pdk). The Python packages that tapir/, tests/ and the plot
generators import are in requirements.txt (numpy, pytest, gdstk, matplotlib); in a
venv of the project's own, as .ci/run does:

    python3 -m venv build/ci-venv
    build/ci-venv/bin/pip install -r requirements.txt
    export PATH=$PWD/build/ci-venv/bin:$PATH PDK_ROOT=/opt/pdk
    make layout logic

## Commands

The main job, the whole channel converting its eight inputs at tt and printing the codes:

    make convert

The tests: pytest on the measurements, then `signoff run` on every configuration in
signoff/, then the list of open items:

    make test

Other targets:

| target | what it does |
|---|---|
| `make layout` | build/gds/tapir_cdac.gds from layout/tapir_cdac.py (CI builds it; never committed) |
| `make layout-plot` | doc/plots/cdac_layout.png from the GDS |
| `make cdac-unit-extraction` | one unit cut out of the array and extracted by Magic (runs/cdac_unit_extraction.md, R15) |
| `make tables` | gm/ID and delay tables in build/tables/ |
| `make design-benches` | block benches at the three corners, recorded in runs/ |
| `make crossings` | each block's shortest bench at the crossings outside CI and the hold-node droop, recorded in runs/ |
| `make por-mismatch` | 30 fixed-seed samples of the reset's release at tt, fs and sf (runs/por_mismatch.md, R10) |
| `make por-ramp-table` | the reset's release on ramps of 10 us to 30 ms over tt, ss, ff, sf, fs x -40, 85 C, plain ngspice (runs/por_trip_table.md, R10) |
| `make offset-corners` | the offset row's 30 samples at tt, ss_cold and ff_hot (runs/offset_corners.md, R11) |
| `make brownout` | conversions at a static VDD of 1.2, 1.4 and 1.55 V, then at 1.62 V (runs/brownout.md, R5) |
| `make ratio-search` | the thermistor input's code transition against a staircase offset at a bench reference of 0.855, 0.9 and 0.945 V, tt, ss_cold and ff_hot, extracted DAC core: the ratiometric figure in fractional LSB (runs/ratio_search.md, doc/plots/ratio_search.png) |
| `make startup-plot` | doc/plots/startup.png from the powerup bench at tt, -40, 25 and 85 C |
| `make loop-plot` | doc/plots/refbuf_loop.png from the refbuf_loop bench at tt, ss_cold and ff_hot |
| `make logic-bench` | the logic's self-checking Icarus bench with its reset test (benches/sar_logic.sh; prints failures = N) |
| `make flow` | the logic through the stock OpenROAD flow (build/flow/), then its slack at the slow and fast corners, route checks, area and power (benches/sar_flow.sh; runs/sar_flow.md) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It judges every row of the specification over the corners and the
mismatch samples, from the benches in signoff/tapir.toml and the locked limits in
signoff/tapir.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list in signoff/pending.

## Speed

Whole-circuit benches, wall time of each run in the same full run as the results
table (one ngspice thread a run, as many runs at once as signoff starts on the
machine's eight cores),
from the run folders' times (`python3 -m tapir.results --times`):

<!-- times: generated by python3 -m tapir.results; do not edit by hand -->
| bench | runs | transient (us) | wall time (s) | minutes per 100 us |
|---|---|---|---|---|
| convert | 3 | 104.9 | 129 to 139 | 2.21 |
| convert (fsample_200k) | 3 | 53.9 | 111 to 119 | 3.68 |
| ratiometric | 3 | 73.9 | 87 to 103 | 2.33 |
| powerup | 6 | 41.9 | 33 to 46 | 1.83 |
<!-- times: end -->

The target is 2 minutes per 100 us of transient (design-review R7). A run's cost
follows its clock edges more than its length: 200 kS/s packs twice the decisions
into each microsecond. With fewer runs at once each is faster (convert at 200 kS/s,
tt, four runs at once: 79 s for 54 us, 2.4 minutes per 100 us).

CI (`.ci/run` from a fresh clone of commit c7cfe16 in another folder, with ../shared
beside it and an empty HOME, on this 8-core machine, 2026-12-22): 6 min 35 s in all, of
which `make test` took 388 s (pytest; `signoff run signoff/cdac.toml`, about 45 s with
its two faults; `signoff run signoff/tapir.toml`, 325 s for the rows and 23 s for its
fault). The target is 30 minutes. In that run the whole-circuit benches took 2.21
(convert), 2.33 (ratiometric), 1.83 (powerup) and 3.68 (convert at 200 kS/s) minutes
per 100 us; convert, ratiometric and the 200 kS/s stretch bench are over the 2-minute
target.
