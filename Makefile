# tapir-monitor build and checks. `make test` is what CI runs.
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all logic tables convert test pytest signoff clean

all: logic

# the SAR logic compiled by Icarus for ngspice's d_cosim (simulation="ivlng")
logic: build/tapir_sar.vvp
build/tapir_sar.vvp: rtl/tapir_sar.sv rtl/tapir_sar_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# gm/ID and delay tables of the kit's 1.8 V devices (build/tables/)
tables:
	$(PYTHON) -m tapir.tables

# the main job: the whole channel converting its eight inputs at tt, printing the codes
convert: logic
	$(SIGNOFF) sim signoff/tapir.toml convert --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every check of every configuration, then the list of what is still open
signoff: logic
	set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$cfg; \
	done
	@echo "--- signoff/pending: open items ---"
	@cat signoff/pending

test: logic pytest signoff

clean:
	rm -rf build
