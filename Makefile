# tapir-monitor build and checks. `make test` is what CI runs.
# `make convert` and `make test` set themselves up from a fresh clone: the project's venv
# (build/venv, from requirements.txt), the logic and the drawn layouts. The machine
# provides the EDA tools, signoff and the kit (README, Set-up); a missing one stops make.
SIGNOFF ?= signoff

# the kit and the stock OpenROAD flow where the machine keeps them, unless set
ifeq ($(PDK_ROOT),)
PDK_ROOT := /opt/pdk
endif
ifeq ($(FLOW_HOME),)
FLOW_HOME := /opt/orfs/flow
endif
export PDK_ROOT FLOW_HOME

# The Python packages that tapir/, tests/ and the plot generators import, in a venv of
# the project's own, made by the system's Python when it is missing and brought up to
# date when requirements.txt is newer. Its bin comes first on PATH for every recipe, so
# that python3 here, in benches/*.sh and in signoff's posts and command benches is the
# venv's.
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON = python3

# a comma and a space, for $(subst) in recipes
comma := ,
empty :=
space := $(empty) $(empty)

# the tools that a recipe runs and the machine provides: a missing one fails loudly
define need
@for tool in $(1); do command -v $$tool >/dev/null || { \
  echo "make: $$tool is missing; the machine provides it (README, Set-up)" >&2; exit 1; }; done
endef
need_kit = @test -d "$(PDK_ROOT)/sky130A" || { \
  echo "make: no sky130A kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
need_flow = @test -f "$(FLOW_HOME)/Makefile" || { \
  echo "make: no stock OpenROAD flow under FLOW_HOME=$(FLOW_HOME)" >&2; exit 1; }

.PHONY: all venv logic layout layout-plot ratio-search trim-search trim-record startup-plot loop-plot plots cdac-unit-extraction por-mismatch offset-corners brownout tables convert test pytest signoff clean design-benches crossings por-trip-table por-ramp-table model-long model-plots logic-bench flow flow16

all: logic layout

venv: $(VENV)/installed
$(VENV)/installed: requirements.txt
	test -f $(VENV)/pyvenv.cfg || /usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# the SAR logic compiled by Icarus for ngspice's d_cosim (simulation="ivlng"): the
# 8-channel channel's (tapir_sar_cosim) and the 16-channel one's (tapir_sar16_cosim)
logic: build/tapir_sar.vvp build/tapir_sar16.vvp
build/tapir_sar.vvp: rtl/tapir_sar.sv rtl/tapir_sar_cosim.sv
	$(call need,iverilog)
	mkdir -p build
	iverilog -g2012 -o $@ $^
build/tapir_sar16.vvp: rtl/tapir_sar.sv rtl/tapir_sar16_cosim.sv
	$(call need,iverilog)
	mkdir -p build
	iverilog -g2012 -o $@ $^

# the logic's self-checking Icarus bench with its reset test (row logic_bench):
# prints each failure and failures = N (work folder build/sar_logic)
logic-bench:
	bash benches/sar_logic.sh

# the logic through the kit's stock OpenROAD flow (flow/run.sh, build/flow/), timed at
# the slow and fast corners with the 5 % derate (rows logic_setup_slack,
# logic_hold_slack, logic_route); NUM_CORES from the environment, 2 by default
flow: venv
	$(call need,yosys openroad)
	$(need_flow)
	bash benches/sar_flow.sh

# the same for the 16-channel logic (NCH = 16, flow/config16.mk, build/flow16/; runs/sar_flow16.md)
flow16: venv
	$(call need,yosys openroad)
	$(need_flow)
	bash benches/sar_flow.sh 16

# the drawn blocks' layouts, each by its gdstk script (never committed): the DAC core and
# the 16-channel multiplexer
layout: build/gds/tapir_cdac.gds build/gds/tapir_mux16.gds
build/gds/tapir_cdac.gds: layout/tapir_cdac.py | $(VENV)/installed
	$(PYTHON) layout/tapir_cdac.py
build/gds/tapir_mux16.gds: layout/tapir_mux16.py | $(VENV)/installed
	$(PYTHON) layout/tapir_mux16.py

# doc/plots/cdac_layout.png and mux16_layout.png from the GDS (the klayout module is in
# $(PYTHON_EXE))
PYTHON_EXE ?= /opt/eda/bin/python3
layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py cdac
	$(PYTHON_EXE) layout/plot_layout.py mux16

# R15: one unit cut out of the array and extracted by Magic (runs/cdac_unit_extraction.md)
cdac-unit-extraction: layout venv
	$(PYTHON) layout/unit_extract.py

# gm/ID and delay tables of the kit's 1.8 V devices (build/tables/)
tables: venv
	$(PYTHON) -m tapir.tables

# the main job: the whole channel converting its eight inputs at tt, printing the codes
convert: logic layout venv
	$(call need,$(SIGNOFF) ngspice magic netgen)
	$(need_kit)
	$(SIGNOFF) sim signoff/tapir.toml convert --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

# every check of every configuration, then the list of what is still open
signoff: logic layout venv
	$(call need,$(SIGNOFF) ngspice vvp magic netgen klayout yosys openroad)
	$(need_kit)
	$(need_flow)
	set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$cfg; \
	done
	@echo "--- signoff/pending: open items ---"
	@cat signoff/pending

test: logic pytest signoff

clean:
	rm -rf build

# design benches at the three corners of the specification, recorded in runs/
# (R1: switch on-resistance; R2: the buffer's VDS - VDSAT margins at 1.62 V; R19: the
# top-plate reset's pedestal; R20: LTOP's reset leakage above VDD; R23, R24: the trims' steps
# and ranges at the four corners, comp_trim at every 16-code carry)
design-benches:
	benches/record.sh mux_ron ss_cold tt ff_hot
	benches/record.sh refbuf_margin ss_cold tt_low -- --at temp=-40,85
	benches/record.sh refbuf_step tt ss_cold ff_hot
	benches/record.sh por_trip tt ss_cold ff_hot -- --at temp=-40,85
	benches/record.sh cdac_comp tt ss_cold ff_hot ff_low_hot
	benches/record.sh cdac_ron ss_cold tt ff_hot
	benches/record.sh pedestal tt ss_cold ff_hot ff_low_hot
	benches/record.sh ltop_leak ff_low_hot ss_cold
	benches/record.sh refbuf_trim tt ss_cold ff_hot ff_low_hot
	benches/record.sh comp_trim tt ss_cold ff_hot ff_low_hot

# each block's shortest bench at the crossings outside CI (architecture 6), and the
# hold-node droop at ff, 85 C (R1), in runs/; the whole channel where cdac_comp
# leaves a question (its pedestal at ff_low_hot and fs); summary in runs/crossings.md
CROSSINGS = ss_hot ff_low_hot ff_cold sf fs ss_lowpass ff_highpass
crossings: logic venv
	benches/record.sh mux_ron $(CROSSINGS)
	benches/record.sh refbuf_loop $(CROSSINGS)
	benches/record.sh por $(CROSSINGS) -- --at tramp=10u,30m
	benches/record.sh cdac_comp $(CROSSINGS)
	benches/record.sh pedestal $(CROSSINGS)
	benches/record.sh small_inputs $(CROSSINGS)
	benches/record.sh cdac_droop ff_hot ff_low_hot ff_highpass -- --at bits=0,1
	benches/record.sh convert ff_low_hot fs

# the reset's up and down trips over tt ss ff sf fs x -40 85 C (plain ngspice);
# it prints the table that runs/por_trip_table.md records
por-trip-table:
	sh benches/por_trip_table.sh

# R10: the reset's release on seven supply ramps, 10 us to 30 ms, over the process corners
por-ramp-table:
	sh benches/por_ramp_table.sh

# R10: 30 fixed-seed samples of the reset's release at tt, fs and sf (runs/por_mismatch.md)
por-mismatch:
	sh benches/por_mismatch.sh

# R11: the offset row's 30 samples at tt, ss_cold and ff_hot (runs/offset_corners.md)
offset-corners: logic layout venv
	bash benches/offset_corners.sh "$(NOTE)"

# R5: conversions at a static 1.2, 1.4 and 1.55 V supply, then at 1.62 V (runs/brownout.md)
brownout: logic venv
	sh benches/brownout.sh $(BROWNOUT_CORNERS)

# the model's long records: DNL, INL and SNDR over 30 mismatch seeds at tt, ss_cold
# and ff_hot, parameters from block runs at each (runs/model_long.md)
model-long: logic layout venv
	sh benches/model_long.sh

# the datasheet's model plots (transfer, DNL/INL, spectrum) from the model-long runs
model-plots: venv
	$(PYTHON) -m tapir.model_plots

# The ratiometric figure in fractional LSB (outside CI): the thermistor code's
# transition against a staircase offset in series with IN7, at a bench reference of
# 0.855, 0.9 and 0.945 V, on the extracted DAC core (benches/ratio_search.sp in
# benches/extracted.toml); about 16 core-minutes a corner, two runs at once.
# Appends to runs/ratio_search.md; doc/plots/ratio_search.png from its results.
RATIO_CORNERS ?= tt,ss_cold,ff_hot,ff_low_hot
ratio-search: logic layout venv
	rm -rf build/ratio_search
	$(PYTHON) -m tapir.ratio_search --corners $(RATIO_CORNERS) --record runs/ratio_search.md
	$(PYTHON) -m tapir.plots ratio --results build/ratio_search/results.json

# The trim search (architecture 10.1, rows offset_trimmed, gain_trimmed, trim_in_range) at
# one corner: the command bench trim_search in the samples that its rows give (30), at most
# TRIM_JOBS at once, one ngspice thread each; records each sample's codes, figures and
# seconds in runs/trim_search_<corner>.md. The DAC core is its extraction (make layout).
CORNER ?= tt
TRIM_JOBS ?= 3
TRIM_SIM = $(SIGNOFF) sim signoff/tapir.toml trim_search --corner $(CORNER) -j $(TRIM_JOBS) --out build/trim_search/$(CORNER)
trim-search: layout venv
	$(call need,$(SIGNOFF) ngspice magic netgen)
	$(need_kit)
	rm -rf build/trim_search/$(CORNER)
	$(TRIM_SIM)
	$(PYTHON) -m tapir.trim_search --record runs/trim_search_$(CORNER).md --runs build/trim_search/$(CORNER) --corner $(CORNER) --made-by "$(TRIM_SIM)"

# The whole channel in the trim search's 30 mismatch samples at tt and ff_hot (design
# review R18), untrimmed and with each sample's codes, against the external reference
# (tapir/trim_record.py): needs `make trim-search CORNER=tt` and `CORNER=ff_hot` first
# (their run folders hold each sample's header, cells and codes); records
# runs/trim_channel_<corner>.md and .json, and plots doc/plots/trim_spread.png.
RECORD_CORNERS ?= tt ff_hot
trim-record: logic layout venv
	$(call need,ngspice iverilog vvp)
	$(need_kit)
	set -e; for c in $(RECORD_CORNERS); do \
	  $(PYTHON) -m tapir.trim_record --search build/trim_search/$$c --corner $$c -j $(TRIM_JOBS) \
	    --out runs/trim_channel_$$c.md; \
	done
	$(PYTHON) -m tapir.plots trim --records $(subst $(space),$(comma),$(foreach c,$(RECORD_CORNERS),runs/trim_channel_$(c).json))

# Datasheet plots, each from a run of its own (doc/plots/; the plot's footer names
# the command, date and commit, and the netlists read from the run's cells):
# startup.png, the powerup bench at tt at -40, 25 and 85 C (10 us ramp, the 32-clock
# wait, the first conversion); refbuf_loop.png, the buffer's loop gain at tt, ss_cold
# and ff_hot. The DAC core is its extraction (make layout), as signoff/tapir.toml has it.
STARTUP_SIM = $(SIGNOFF) sim signoff/tapir.toml powerup --corner tt --at temp=-40,25,85 -j 1 --out build/plots/powerup_tt
LOOP_SIM = $(SIGNOFF) sim signoff/tapir.toml refbuf_loop --corner tt,ss_cold,ff_hot -j 1 --out build/plots/refbuf_loop
startup-plot: logic layout venv
	rm -rf build/plots/powerup_tt
	$(STARTUP_SIM)
	$(PYTHON) -m tapir.plots startup --runs build/plots/powerup_tt/spec/powerup --made-by "$(STARTUP_SIM)" --out doc/plots/startup.png
loop-plot: layout venv
	rm -rf build/plots/refbuf_loop
	$(LOOP_SIM)
	$(PYTHON) -m tapir.plots loop --runs build/plots/refbuf_loop/spec/refbuf_loop --made-by "$(LOOP_SIM)" --out doc/plots/refbuf_loop.png
plots: startup-plot loop-plot
