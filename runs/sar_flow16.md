# The 16-channel SAR logic through the stock OpenROAD flow (bench sar_flow, variant 16)

    $ NUM_CORES=1 bash benches/sar_flow.sh 16      # make flow16

Run on 2026-12-23, commit 5babcdd, on this 8-core machine with NUM_CORES=1: flow/run.sh
(ORFS's own Makefile under $FLOW_HOME, DESIGN_CONFIG=flow/config16.mk, work folder
build/flow16/) from rtl/tapir_sar.sv (top tapir_sar, read by yosys's read_slang with
`-G NCH=16` from the flow's VERILOG_TOP_PARAMS = NCH 16; nickname tapir_sar16) to
6_final.odb, then flow/timing.tcl on the routed block at each corner, as for the
8-channel logic (runs/sar_flow.md): clocks propagated, the flow's OpenRCX parasitics,
flow/tapir_sar.sdc with its 5 % derate, clock 312.5 ns (3.2 MHz). Slow:
sky130_fd_sc_hd__ss_n40C_1v60; fast: sky130_fd_sc_hd__ff_n40C_1v95; power at
sky130_fd_sc_hd__tt_025C_1v80. The same SDC serves both variants: the multiplexer's
lines are the port en in both (en[4:1] = msel, en[0] = men with NCH = 16), so its
output constraint (launched by clk, settled before clk falls) covers msel and men;
msel is launched on the falling edge and meets that constraint a clock later.

| figure | slow | fast |
|---|---|---|
| setup slack, worst over every check (ns) | 27.923 (cmp to dac[9]) | 30.103 (dac[9] to its port) |
| hold slack, worst over every check (ns) | 0.492 (removal of the internal reset) | 0.200 (removal of the internal reset at chan[2], ch[2], men) |
| recovery of the internal reset (ns) | 155.624 (the four falling-edge address flops: half a clock) | 155.892 |
| removal of the internal reset (ns) | 0.492 | 0.200 |
| strobe gating, deciding settled before clk falls at the gate (ns) | 154.565 | 155.561 |
| strobe gating, deciding moving only after clk rises at the gate (ns) | 0.995 | 0.291 |

Figures as the bench printed them: setup_slack_ns = 27.923, hold_slack_ns = 0.200,
violations = 0: routing DRC 0 (the detailed router's count, equal to its report's
list; it held 2 to 4 metal 3 spacing violations from its 4th to its 26th iteration and
reached 0 at the 27th), antenna 0, unrouted nets 0. The fast corner's removal slack,
0.200 ns, is the flow's hold repair margin (HOLD_SLACK_MARGIN = 0.2).

Area: 3613 um^2 of cells (report_design_area, with the flow's buffers, tie and tap
cells; synthesis alone mapped 249 cells, 2745 um^2, with 55 rising-edge and 4
falling-edge flip-flops), die 7197.8 um^2 (84.8 um square). Power: 21.10 uW at tt,
1.8 V, 25 C and 3.2 MHz, every input but the clock at 0.1 transitions a clock
(OpenSTA's estimate, no simulated workload).

Wall time: 678 s for the flow (flow_wall_s) at NUM_CORES=1, 681 s for the bench; an
earlier run of the same logic at NUM_CORES=2 (the RTL two comment lines older) took
386 s and gave the same figures. The router's 27 iterations are most of it: the
8-channel flow took 128 s at NUM_CORES=1 on the same day (runs/sar_flow.md).
