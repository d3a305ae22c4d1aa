SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downmixer.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS := build/gds/vmix_core.gds
CORNER ?= tt
JOBS ?=
VVP := build/rtl/trim_ctrl.vvp

.PHONY: all sim check test signoff rtl layout plot bench crossings clean

all: rtl layout

# RTL FOR D_COSIM
rtl: $(VVP)

$(VVP): $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -s trim_ctrl_cosim -o $@ $^

# LAYOUT
# Always redrawn, because a planted layout fault patches the script in place
layout:
	mkdir -p $(dir $(GDS))
	$(KLAYOUT) -zz -r layout/vmix_core.py

plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# SIMULATION
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) chip --corner $(CORNER)

bench: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config $(if $(JOBS),-j $(JOBS)) || status=1; done; exit $$status

check: test signoff

# CROSSINGS
# Outside CI: each block's shortest bench at every crossing, and the chip at ff, wcs, 85 C, 1.08 V
CROSSINGS := crossings/crossings.toml
CROSSINGS_OUT := build/crossings

# A missed row still lets the chip run and the table be written, and then fails the target.
crossings: rtl
	mkdir -p $(CROSSINGS_OUT)
	set -o pipefail; status=0; \
	$(SIGNOFF) sim $(CROSSINGS) lopath ifamp mixpair dacloop trim -j 2 --out $(CROSSINGS_OUT)/blocks | tee $(CROSSINGS_OUT)/blocks.log || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) chip --corner ff_wcs_hot_low -j 2 --samples 0 --out $(CROSSINGS_OUT)/chip | tee $(CROSSINGS_OUT)/chip.log || status=1; \
	cat $(CROSSINGS_OUT)/blocks/spec/table.md $(CROSSINGS_OUT)/chip/spec/table.md > $(CROSSINGS_OUT)/table.md || exit 1; \
	tail -n +2 $(CROSSINGS_OUT)/chip/spec/values.csv | cat $(CROSSINGS_OUT)/blocks/spec/values.csv - > $(CROSSINGS_OUT)/values.csv || exit 1; \
	exit $$status

clean:
	rm -rf build

# MODEL RECORDS
# The model bench runs once at every corner, and the records drive its fitted model over long sweeps
MODEL_RUNS := build/records/model
MODEL_FITS := $(MODEL_RUNS)/spec/values.csv
RECORDS := build/records

.PHONY: compression ifgain model-records

$(MODEL_FITS): $(VVP) model/vmix.va scripts/model_bench.py scripts/model_fit.py $(wildcard benches/model_*.sp) $(wildcard circuits/*.spice)
	$(MAKE) layout
	mkdir -p $(MODEL_RUNS)
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) model -j 2 --out $(MODEL_RUNS) | tee $(RECORDS)/model.log

compression: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py compression --runs $(MODEL_RUNS) --out $(RECORDS)/compression.csv

ifgain: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py ifgain --runs $(MODEL_RUNS) --out $(RECORDS)/ifgain.csv

model-records: compression ifgain
