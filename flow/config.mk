# flow/config.mk: the SAR logic (rtl/tapir_sar.sv) in the kit's stock OpenROAD flow
# (ORFS) on sky130hd. flow/run.sh runs it: make -C $FLOW_HOME DESIGN_CONFIG=<this file>.
# The top is tapir_sar itself; the d_cosim wrapper is for simulation only.
TAPIR_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = tapir_sar
export DESIGN_NICKNAME = tapir_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(TAPIR_ROOT)/rtl/tapir_sar.sv
export SDC_FILE = $(TAPIR_ROOT)/flow/tapir_sar.sdc
# SystemVerilog through yosys's built-in slang front end (read_slang)
export SYNTH_HDL_FRONTEND = slang

# Timing at the kit's slow and fast Liberty corners, repaired at both: ss, 1.60 V,
# -40 C and ff, 1.95 V, -40 C, the libraries nearest the supply's 1.62 V minimum and
# 1.98 V maximum on the slow and fast side. On the routed block (2026-12-22) ss at
# -40 C left less setup slack than ss at 100 C (27.68 against 28.19 ns), and ff at
# -40 C less hold slack than ff at 100 C (0.096 against 0.117 ns). Synthesis maps on
# the typical library (the platform's LIB_FILES).
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# repair hold to 0.2 ns beyond the derated check, so that the slack read after routing
# keeps a margin over the flow's own estimate
export HOLD_SLACK_MARGIN = 0.2

# about 61 flip-flops and 200 gates: a small core at 40 % utilisation
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
