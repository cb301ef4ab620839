# The SAR logic through the stock OpenROAD flow (bench sar_flow)

    $ NUM_CORES=2 make flow        # bash benches/sar_flow.sh

Run on 2026-12-22, commit c7899bb, on this 8-core machine with NUM_CORES=2: flow/run.sh
(ORFS's own Makefile under $FLOW_HOME, DESIGN_CONFIG=flow/config.mk, work folder
build/flow/) from rtl/tapir_sar.sv (top tapir_sar, read by yosys's read_slang) to
6_final.odb, then flow/timing.tcl on the routed block at each corner, one openroad
session a corner, clocks propagated, the flow's OpenRCX parasitics (6_final.spef),
flow/tapir_sar.sdc with its 5 % derate (early 0.95, late 1.05, cells and nets). Clock
312.5 ns (3.2 MHz, the 200 kS/s conversion clock). Slow: sky130_fd_sc_hd__ss_n40C_1v60;
fast: sky130_fd_sc_hd__ff_n40C_1v95; power at sky130_fd_sc_hd__tt_025C_1v80.

| figure | slow | fast |
|---|---|---|
| setup slack, worst over every check (ns) | 27.655 (cmp to dac[9]: the comparator has 125 ns of its half clock, the logic the rest) | 30.114 (dac[9] to its port, 31.25 ns budget) |
| hold slack, worst over every check (ns) | 0.880 (data[3]) | 0.233 (data[3]) |
| recovery of the internal reset (ns) | 309.617 | 311.398 |
| removal of the internal reset (ns) | 1.382 | 0.493 |
| strobe gating, deciding settled before clk falls at the gate (ns) | 154.639 | 155.590 |
| strobe gating, deciding moving only after clk rises at the gate (ns) | 0.974 | 0.285 |

Rows: setup_slack_ns = 27.655 (logic_setup_slack, at least 0), hold_slack_ns = 0.233
(logic_hold_slack, at least 0), violations = 0 (logic_route, at most 0): routing DRC 0
(the detailed router's count, equal to its report's list), antenna 0 (check_antennas on
6_final.odb), unrouted nets 0 (every signal net of two or more pins has a wire).

Area: 3847 um^2 of cells (report_design_area, 56 % of the core, with the flow's
buffers, tie and tap cells; synthesis alone mapped 280 cells, 2799 um^2), die 85.65 x
85.65 um = 7336 um^2. Power: 21.5 uW at tt, 1.8 V, 25 C and 3.2 MHz, every input but
the clock at 0.1 transitions a clock, propagated through the logic by OpenSTA (its
estimate, no simulated workload).

Wall time: 108 s for the flow (flow_wall_s), 110 s for the bench with its three timing
sessions. The same figures came from `signoff sim signoff/tapir.toml sar_flow --corner tt`
and from the clean-copy run of `signoff run signoff/tapir.toml --only faults` on the same
sources (runs/reset_sync.md).

Left out: the flow's `make lvs` (not part of the rows; it fails as installed), a min/max
RC split (one OpenRCX corner). There is no datasheet yet to carry the area and power.

## Rerun with the parameter NCH (2026-12-23, commit c9e9750)

    $ NUM_CORES=1 bash benches/sar_flow.sh        # make flow; variant 8, flow/config.mk

The sources of commit c9e9750 (rtl/, flow/, benches/sar_flow.sh), unchanged through
5babcdd.

rtl/tapir_sar.sv with its parameter NCH (default 8) in place of the fixed 8-channel
code. The 8-channel logic is the same logic: yosys proved it equivalent to commit
d9b3ce2's (read_slang of both, proc, async2sync, equiv_make, equiv_simple -seq 5,
equiv_induct -seq 5: 66 of 66 $equiv cells proven; a scan step of 2 planted in the new
copy left 3 unproven). Synthesis maps it a little differently (256 cells, 2780 um^2,
against 280 cells, 2799 um^2 for d9b3ce2 rerun the same day with the same command, which
gave this record's figures above again: 27.655, 0.233, 0 violations, 3847 um^2).

| figure | slow | fast |
|---|---|---|
| setup slack, worst over every check (ns) | 28.064 | 30.164 |
| hold slack, worst over every check (ns) | 0.874 | 0.231 |
| recovery of the internal reset (ns) | 308.993 | 311.208 |
| removal of the internal reset (ns) | 1.369 | 0.488 |
| strobe gating, setup / hold (ns) | 154.683 / 0.978 | 155.598 / 0.287 |

Rows: setup_slack_ns = 28.064, hold_slack_ns = 0.231, violations = 0 (drc 0, antenna
0, unrouted 0). Area 3782 um^2 of cells, die 7288.0 um^2; 21.60 uW at tt. Wall time
128 s for the flow (flow_wall_s) at NUM_CORES=1. The 16-channel variant: runs/sar_flow16.md.
