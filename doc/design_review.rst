Design review of tapir-monitor
==============================

One line a finding of the design review (R1 to R9 on the plan, R10 to R13 on the
first landing, R14 to R16 on the drawn core, the model and the logic's flow): the case that fails, its severity,
the fix or the reason for none, and the test or run that covers it. "Full run" is
``make test`` (``signoff run`` on every configuration in signoff/) on the commit
that the README's results table names; runs/ holds the records of make targets
outside CI, each with its date and commit. Figures are from the schematic unless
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
     - larger pairs, preamp gain, Cp/Ca <= 0.2, offset through the DAC
     - row offset (full run); runs/offset_corners.md; comparator noise estimate
       in runs/comp_noise.txt; model_sndr's cmp_noise_est_uv, referred through
       the extracted network's (Ca + Cp)/Ca (58.8 to 79.5 uV, full run)
   * - R7
     - CI could not run the rows in 30 minutes
     - medium
     - HOLD mode, short power-up, short offset search: CI 9 min 16 s with the
       model's and the logic's benches (commit 51039d5); the 2 minutes per
       100 us of transient is missed by convert (2.20) and the 200 kS/s bench
       (2.76), listed in signoff/pending (sim_speed)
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
       ss_cold / ff_hot, worst of 10 mismatch seeds, commit f2b692d)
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
       estimate 60.8 to 79.6 uV (target 85)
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
