Design review of tapir-monitor
==============================

One line a finding of the design review (R1 to R9 on the plan, R10 to R13 on the
first landing, R14 to R16 on the drawn core, the model and the logic's flow, R17 to
R21 on the signed-off channel, R22 to R26 on the plan's section 10, R27 on the
200 kS/s stretch row; R26 is open until that work is built): the case that fails,
its severity, the fix or the reason for none, and the test or run that covers it.
"Full run" is ``make test`` (``signoff run`` on every configuration in signoff/) on
the commit that the README's results table names; runs/ holds the records of make
targets outside CI, each with its date and commit. Figures are from the schematic unless
they say "extracted".

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 30 33

   * - 
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - Standard-Vt TGs are off near 0.9 V at ss, -40 C, 1.62 V
     - high
     - lvt TGs for the multiplexer and every DAC switch that meets VIN, VREFB or TOP
     - runs/mux_ron.txt (multiplexer Ron at most 1.20 kohm at 0 to 0.95 V, every
       corner and crossing), runs/cdac_ron.txt (DAC switches sized to their bit:
       time constant at most 1.16 ns at ss_cold); hold-node droop at ff, 85 C: runs/cdac_droop.txt,
       summary in runs/crossings.md (``make crossings``)
   * - R2
     - The buffer's first stage has no headroom at 1.62 V with standard pfets
     - high
     - pfet_01v8_lvt mirror and second stage
     - runs/refbuf_margin.txt (VDS - VDSAT of every device at 1.62 V, -40 and 85 C)
   * - R3
     - A reset tripped at k*VTH leaves 1.2 to 1.55 V at the process corners
     - high
     - temperature-compensated MOS reference (falling VGS against a weak-inversion
       dVGS)
     - rows startup_release, startup_once (full run); runs/por_trip_table.md;
       bench por at the crossings, runs/por.txt
   * - R4
     - Fixed-level bridges hide faults and corrupt power-up
     - medium
     - every logic output enters through kit inverters on VDD; one adc_bridge
       threshold
     - row startup_first_conversion (full run); row logic_bench (bench sar_logic:
       no output X or Z after reset is asserted; runs/reset_sync.md, not yet in a
       full run)
   * - R5
     - On the 30 ms ramp the channel converts below 1.62 V
     - medium
     - start-up wait as a parameter; the datasheet states which readings are
       qualified
     - runs/brownout.md (``make brownout``)
   * - R6
     - Offset and noise budgets left out the pair's sqrt(2), the latch and the
       TOP attenuation
     - high
     - larger pairs, preamp gain, Cp/Ca <= 0.2, offset through the DAC. Since
       TOPR (R19) the input pair couples TOP to the floating TOPR and the
       comparator sees Cp/Ca 0.25 to 0.31: the budget and the 4.5 LSB offset
       target are missed (signoff/pending, cdac_cp_ca); the offset row is met
     - row offset (full run: 5.33 LSB at tt, commit a650bae); runs/offset_corners.md;
       comparator noise estimate in runs/comp_noise.txt; model_sndr's
       cmp_noise_est_uv, referred through the extracted network's (Ca + Cp)/Ca
       (63.3 to 87.2 uV at the four corners, full run of commit a650bae)
   * - R7
     - CI could not run the rows in 30 minutes
     - medium
     - HOLD mode, short power-up, short offset search: CI 13 min 29 s at the four
       locked corners with the model's and the logic's benches (commit a650bae;
       9 min 16 s at three corners, commit 51039d5); the 2 minutes per 100 us of
       transient is missed by the 200 kS/s bench (3.11; convert 1.91), listed in
       signoff/pending (sim_speed)
     - CI time and per-bench times in the README
   * - R8
     - The model cannot agree within 1 LSB without the transistors' terms
     - medium
     - the model (tapir/model.py) solves the extracted core's capacitive network
       around TOP and LTOP for its weights and the gate lines' feedthrough, takes the
       reset pedestal from a cdac_comp run, the comparator's offset, REFOUT's
       residual and the tracking RC from block runs at the same corner; agreement
       runs with its noise off. Near balance its TOP agrees with cdac_comp's
       transistors within 0.019 to 0.030 LSB (trial_resid_lsb)
     - row model_agreement (full run; bench model_agree: 1 / 0 / 0 LSB at tt /
       ss_cold / ff_hot, 2026-12-22, commit f2b692d)
   * - R9
     - The stretch budgets close only at typical
     - low
     - second stage gm2 >= 1.8 mS; comparator noise <= 85 uV
     - row speed_stretch (full run); runs/refbuf_step.txt; row
       dynamic_range_stretch (full run; model SNDR 59.9 / 60.2 / 59.5 dB at tt /
       ss_cold / ff_hot, worst of 10 mismatch seeds, commit f2b692d; with TOPR
       (R19) 59.23 / 59.55 / 58.77 / 58.79 dB at tt / ss_cold / ff_hot /
       ff_low_hot, commit a650bae: missed at the two hot corners, signoff/pending,
       sndr_stretch)
   * - R10
     - The reset's release under mismatch at fs, -40 C and sf, 85 C
     - high
     - a 1 : 64 input of four series units, a wider vref diode, bias-mirror units
       at lower W/L, larger load and divider units (the sigma traced device by
       device): 30 samples a case release once, 1.274 to 1.490 V (target 1.225 to
       1.525 V); one release, 1.318 to 1.514 V, on ramps of 10 us to 30 ms at five
       process corners x -40, 85 C. R3's response budget (40 mV on 10 us) and
       process spread at 85 C stay missed (signoff/pending, por_budgets)
     - runs/por_mismatch.md (``make por-mismatch``), runs/por_trip_table.md
       (``make por-ramp-table``); rows startup_release, startup_once (full run)
   * - R11
     - The converter's offset misses 8 LSB at ff_hot
     - high
     - telescopic buffer with a cascoded mirror (loop gain 84.1 to 98.8 dB, phase
       margin 67 to 78 deg, refbuf_loop); comparator's second stage with larger
       pair and loads; the comparator's bias from a leg of its own: 3-sigma bound
       4.19 / 4.24 / 4.13 LSB at tt / ss_cold / ff_hot (target 6.4); noise
       estimate 60.8 to 79.6 uV (target 85). With TOPR (R19): 5.33 LSB at tt
       (row offset, commit a650bae; ss_cold and ff_hot not rerun)
     - runs/offset_corners.md (``make offset-corners``), runs/refbuf_loop.txt,
       runs/comp_noise.txt
   * - R12
     - The loop row's load was a stand-in
     - medium
     - refbuf_loop loads the buffer with tapir_cdac_drv, the extracted tapir_cdac
       and tapir_comp's input
     - row loaded_reference (full run)
   * - R13
     - The logic leaves reset asynchronously to CLK
     - low
     - a two-flop reset synchroniser in rtl/tapir_sar.sv: rst_n clears every
       register at once, the internal reset is released on CLK two edges later,
       then the 32-clock wait (trk first rises 35 edges after rst_n, 36 for a
       release inside the first flop's recovery window); the whole-circuit decks
       allow the two clocks, with the same eight codes at tt as before
       (runs/reset_sync.md)
     - row logic_bench (bench sar_logic: the release at ten phases of the clock,
       reset in mid-conversion); rows logic_setup_slack and logic_hold_slack
       (bench sar_flow: recovery and removal of the internal reset timed at the
       slow and fast corners), full run; runs/sar_flow.md (``make flow``) and
       runs/reset_sync.md
   * - R14
     - A coupling bound a net lets the gate lines' feedthrough move the MSB
       decision
     - high
     - budget on the sum of C(TOP, net) x swing; gate lines kept out of the array
     - cdac_weights feedthrough_lsb (signoff/cdac.toml); convert at ff_hot on the
       extracted core (full run); the model reads every extracted coupling to TOP
       and LTOP and drives the gate lines at their levels (model_agree, model_sndr)
   * - R15
     - Magic counts metal 4 over a MIM unit as capacitance
     - medium
     - TOP and LTOP in metal 4 between the units, pads only on the contacts; Cb
       from the extraction without those terms
     - runs/cdac_unit_extraction.md
   * - R16
     - TOP's run to the comparator and the gate lines are in neither netlist
     - low
     - estimated wire loads in spice/tapir_top.spice
     - cdac_comp cp_ca (runs/cdac_comp.txt)
   * - R17
     - The main job fails from a fresh clone: no layout, no gdstk outside CI's venv
     - medium
     - ``make convert`` and ``make test`` make the project's venv (build/venv, from
       requirements.txt), the logic and the layout themselves; .ci/run checks the
       machine's tools and calls ``make test``; the README's set-up is the two
       commands
     - runs/fresh_clone.md (both commands from a fresh clone, empty HOME, no venv
       on PATH); .ci/run (full run)
   * - R18
     - With mismatch the whole channel reads up to 4 LSB off
     - medium
     - the trims (TC6..TC0, TG5..TG0) and the trim search (section 10.1); the offset
       row itself (+-8 LSB at 3 sigma) is met
     - rows offset_trimmed, gain_trimmed, trim_in_range (full run);
       runs/trim_channel_tt.md and runs/trim_channel_ff_hot.md (``make trim-record``,
       cut short at 19 and 21 of 30 samples): untrimmed up to 4 LSB off, sigma 1.66 and
       1.59 LSB; trimmed every code within 1 LSB, sigma 0.33 and 0.32 LSB
   * - R19
     - The top-plate reset's pedestal moves about 1.3 LSB over the corners and 0.2
       LSB for each 5 % of VREFB
     - high
     - TOPR, a replica of TOP on the comparator's other input: TOP's reset TG
       copied on the same gate lines and 32 units to VSS in the array's outer ring,
       so the reset's charge lands alike on both (spice/tapir_cdac.spice,
       layout/tapir_cdac.py); the model compares TOP with TOPR
     - rows pedestal (+-0.3 LSB) and pedestal_vref (0.05 LSB for 5 %) of
       signoff/tapir.toml at the four corners (full run; bench pedestal, extracted
       core); runs/pedestal.txt (the four corners and the crossings);
       runs/ratio_search.md (``make ratio-search``, four corners)
   * - R20
     - LTOP rises above VDD and its reset pfet conducts at 1.62 V, 85 C
     - high
     - LTOP's reset pfet standard Vt at L = 0.5 (gate and n-well on VDD): 0.013 nA
       off LTOP at 1.75 V, ff, 1.62 V, 85 C against 0.5 nA, LTOP still reset to
       VREFB at ss, 1.62 V, -40 C; ff_low_hot is the fourth locked corner
     - row small_input_decisions of signoff/tapir.toml (seven small inputs, four
       corners, extracted core; full run); runs/ltop_leak.txt, runs/small_inputs.txt;
       the whole channel on small inputs at ff_low_hot, runs/small_inputs_channel.md
   * - R21
     - The reset bench counts rising edges only
     - medium
     - benches/por.sp counts every rise and every fall after the first rise, and 2
       more when POR_N ends low; a fall before any rise (POR_N leaving a level that
       leakage sets near VDD = 0.3 V) is bounded by the row startup_held_low
       (POR_N at most 0.25 V up to VDD = 1.1 V) of signoff/tapir.toml
     - fault por_tail_width (a release that falls back low for good: 4, where the
       old count read 1), caught by startup_once (full run)
   * - R22
     - A bias-scaled trim drifts with temperature
     - medium
     - the offset trim is a charge step on INN (TOPR), nothing on INP: two DAC-unit
       MIMs on plates that step between taps of a ladder of like res_high_po units
       from REFOUT when TRK falls, so the step at VIN is a ratio of MIM units times a
       ratio of resistors times REFOUT (spice/tapir_comp.spice); the gain trim is an
       auxiliary pair at the input pair's type, L and current density (gm ratio 0.12
       from like tail units) on the taps of a ladder of like elements from FB
       (spice/tapir_refbuf.spice)
     - comp_trim: the mean step moves 0.05 % at most from the corner's process at
       25 C, 1.8 V to its own supply and temperature (runs/comp_trim.txt); refbuf_trim:
       the trim's own contribution moves 0.017 mV at most (datasheet, Gain trim); row
       offset_trimmed at the corner's own supply and temperature (full run;
       runs/trim_search_tt.md and runs/trim_search_ff_hot.md: drift of the trimmed
       offset from 25 C, mean +- 3 sigma, -0.018..+0.016 LSB at tt and -0.24..+0.21 LSB
       at ff_hot, over R23's 0.15 share there; against the trim's own 0.05 % the rest
       is the untrimmed comparator and pedestal moving with supply and temperature)
   * - R23
     - The trim budgets sum past the row
     - medium
     - TC6..TC0: 0.0865 to 0.0878 mV a step at VIN (0.099 LSB), range 5.50 to 5.59 mV
       each side at the four corners; the search keeps the nearer of its last two codes
       by their measured trip points (tapir/trim_search.py), so the 25 C residue is
       within half a step plus the latch's numerical wander
     - rows offset_trimmed and gain_trimmed (+-0.5 LSB as mean +- 3 sigma of 30
       samples, four corners) and trim_offset_range_lo/_hi (full run); 25 C residue
       3 sigma 0.09 LSB at tt and ff_hot (runs/trim_search_*.md); fault
       comp_trim_bit_sign caught by trim_offset_range_hi
   * - R24
     - Five gain-trim bits can't give +-2 mV in 0.1 mV steps
     - low
     - TG5..TG0: steps 0.078 to 0.083 mV, range -2.57..-2.62 / +2.50..+2.55 mV at the
       four corners (0.071 to 0.093 mV and -2.51 / +2.42 mV over 8 mismatch samples a
       corner)
     - rows trim_gain_step_min/_max and trim_gain_range_lo/_hi (nominal) and
       trim_in_range (every sample's tc and tg inside their ranges) (full run)
   * - R25
     - Enable gating gives no break-before-make, and a DC crosstalk row can't fail
     - medium
     - tapir_mux16's NAND3s take EN (spice/tapir_mux16.spice): every gate is off while
       EN is low, whatever the address. The 16-channel logic (rtl/tapir_sar.sv, NCH =
       16) drops MEN with TRK at c5, moves MSEL on the falling edge inside c5 and raises
       MEN at c0 on an address settled 10.5 clocks. Crosstalk and leakage are judged at
       the largest source impedance that the datasheet states, 20 kohm: the off gates'
       leakage sets it (0.137 LSB there at ff_hot, 0.205 at 30 kohm; schematic sweep);
       the crosstalk alone stays within 0.25 LSB up to somewhere between 30 kohm (at most
       0.009 LSB) and 50 kohm (0.27 LSB at ss_cold), so at 20 kohm its row keeps a wide
       margin and fails only for a multiplexer or DAC that settles far slower
     - rows gate_overlap (at least 0 ns, 1.6 and 3.2 MHz), crosstalk and leakage (at
       most 0.25 LSB at 20 kohm) and convert16 of signoff/tapir16.toml, extracted
       multiplexer and DAC core (full run); fault mux16_enable_gating (EN gating
       removed) caught by gate_overlap; the sweep that chose 20 kohm,
       runs/mux16_source_impedance.md; the logic's bench (row logic_bench) checks that
       MSEL never moves while MEN is high
   * - R26
     - Drawing tapir_refbuf would hide its loop bench's break point
     - medium
     - open: the drawn buffer of section 10.3 (tapir_refbuf_core drawn and listed,
       FB a port)
     - open (section 10.3)
   * - R27
     - At 200 kS/s, ss_cold, a high input right after one near zero reads over 2 LSB
       low
     - low
     - none (cause not traced); speed_stretch stated for small rising steps
     - none: CI's convert inputs rise in small steps
