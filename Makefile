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

.PHONY: all sim check test signoff rtl layout plot bench crossings mismatch-groups clean

all: rtl layout

# RTL FOR D_COSIM
rtl: $(VVP)

$(VVP): $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -s trim_ctrl_cosim -o $@ $^

# LAYOUT
# Always redrawn, because a planted layout fault patches the script in place. KLayout exits 0 when
# the script stops on an error, so the old GDS is removed first and a missing one fails the target.
layout:
	mkdir -p $(dir $(GDS))
	rm -f $(GDS)
	$(KLAYOUT) -zz -r layout/vmix_core.py
	test -f $(GDS) || { echo "error: layout/vmix_core.py wrote no $(GDS)" >&2; exit 1; }

plot: layout
	$(KLAYOUT) -zz -r layout/plot.py

# SIMULATION
# One whole-chip run without the isolation samples, which stay in make check
sim: rtl layout
	$(SIGNOFF) sim $(CONFIG) chip --corner $(CORNER) --samples 0

bench: rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config $(if $(JOBS),-j $(JOBS)) || status=1; done; exit $$status

check: test signoff

# CROSSINGS
# Outside CI: each block's shortest bench and the whole chip at every crossing
CROSSINGS := crossings/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_JOBS ?= 2

# A missed row still lets the chip run and the table be written, and then fails the target. The
# table ends with the trim's nominal code at each crossing, which the rows give only at their extremes.
crossings: rtl
	mkdir -p $(CROSSINGS_OUT)
	set -o pipefail; status=0; \
	$(SIGNOFF) sim $(CROSSINGS) lopath ifamp mixpair dacloop trim -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT)/blocks | tee $(CROSSINGS_OUT)/blocks.log || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) chip -j $(CROSSINGS_JOBS) --samples 0 --out $(CROSSINGS_OUT)/chip | tee $(CROSSINGS_OUT)/chip.log || status=1; \
	cat $(CROSSINGS_OUT)/blocks/spec/table.md $(CROSSINGS_OUT)/chip/spec/table.md > $(CROSSINGS_OUT)/table.md || exit 1; \
	tail -n +2 $(CROSSINGS_OUT)/chip/spec/values.csv | cat $(CROSSINGS_OUT)/blocks/spec/values.csv - > $(CROSSINGS_OUT)/values.csv || exit 1; \
	$(PYTHON) scripts/crossing_codes.py $(CROSSINGS_OUT)/values.csv | tee $(CROSSINGS_OUT)/trim_codes.md >> $(CROSSINGS_OUT)/table.md || exit 1; \
	exit $$status

# MISMATCH GROUPS
# Outside CI: the trim code's spread at tt with one group's mismatch at a time. A nominal trim run
# gives the deck and the cells, and the copies load the kit's mismatch libraries and find the code
# by operating points.
GROUPS_OUT := build/mismatch_groups
GROUP_SEEDS ?= 1-20

mismatch-groups: rtl layout
	rm -rf $(GROUPS_OUT)
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --out $(GROUPS_OUT)/base
	set -o pipefail; $(PYTHON) scripts/mismatch_groups.py --base $(GROUPS_OUT)/base/spec/trim/tt \
		--spiceinit $(GROUPS_OUT)/base/spice --out $(GROUPS_OUT)/runs --seeds $(GROUP_SEEDS) | tee $(GROUPS_OUT)/table.csv

clean:
	rm -rf build

# MODEL RECORDS
# The model bench runs once at every corner, and the records drive its fitted model over long sweeps
# Outside CI; the records go under doc/records with the make target named on their first line.
MODEL_RUNS := build/records/model
MODEL_FITS := $(MODEL_RUNS)/spec/values.csv

.PHONY: compression ifgain model-records

$(MODEL_FITS): $(VVP) model/vmix.va scripts/model_bench.py scripts/model_fit.py $(wildcard benches/model_*.sp) $(wildcard circuits/*.spice)
	$(MAKE) layout
	mkdir -p $(dir $(MODEL_RUNS))
	rm -rf $(MODEL_RUNS)
	set -o pipefail; $(SIGNOFF) sim $(CONFIG) model -j 2 --out $(MODEL_RUNS) | tee $(MODEL_RUNS).log

compression: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py compression --runs $(MODEL_RUNS) --out doc/records/compression.csv

ifgain: $(MODEL_FITS)
	$(PYTHON) scripts/model_records.py ifgain --runs $(MODEL_RUNS) --out doc/records/ifgain.csv

model-records: compression ifgain

# DATASHEET RECORDS
# Outside CI. Each target runs its benches at the three corners of the specification on two cores
# and writes its record under doc/records, which is committed with the make target named on its first line.
RECORDS := records/records.toml
RECORDS_OUT := build/records
RECORD_CORNERS := tt,slow_cold,fast_hot
RECORD_JOBS ?= 2
GAIN_CODES := 0,4,8,12,16,20,24,28,31
SPEC ?= build/signoff/downmixer/spec
RUN ?=

.PHONY: records record-gain-code record-chip record-trim record-trim-iref record-dac-transfer record-if-response record-settling \
	record-lo-frequency record-lo-power datasheet-plots datasheet-table

records: record-gain-code record-chip record-trim record-trim-iref record-dac-transfer record-if-response record-settling \
	record-lo-frequency record-lo-power

record-gain-code: rtl layout
	$(SIGNOFF) sim $(RECORDS) gaincode --corner $(RECORD_CORNERS) --at code=$(GAIN_CODES) -j $(RECORD_JOBS) --out $(RECORDS_OUT)/gaincode
	$(PYTHON) scripts/records.py gain-code $(RECORDS_OUT)/gaincode --codes $(GAIN_CODES) --target $@ --output doc/records/gain_code.csv

# The chip bench of the specification, whose post script also writes the RF port's reflection
record-chip: rtl layout
	$(SIGNOFF) sim $(CONFIG) chip --corner $(RECORD_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(RECORDS_OUT)/chip
	$(PYTHON) scripts/records.py chip $(RECORDS_OUT)/chip --target $@ --output doc/records/chip_figures.csv --touchstone 'rf_port_{corner}.s1p'

record-trim: rtl layout
	$(SIGNOFF) sim $(RECORDS) trim --corner $(RECORD_CORNERS) --samples 10 -j $(RECORD_JOBS) --out $(RECORDS_OUT)/trim
	$(PYTHON) scripts/records.py trim $(RECORDS_OUT)/trim --samples 10 --target $@ --output doc/records/trim_samples.csv

record-trim-iref: rtl layout
	$(SIGNOFF) sim $(RECORDS) trim --corner tt --samples 0 --at iref=47.5,50,52.5 -j $(RECORD_JOBS) --out $(RECORDS_OUT)/trim_iref
	$(PYTHON) scripts/records.py trim-iref $(RECORDS_OUT)/trim_iref --irefs 47.5,50,52.5 --target $@ --output doc/records/trim_iref.csv

record-dac-transfer: rtl layout
	$(SIGNOFF) sim $(RECORDS) dactransfer --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS_OUT)/dactransfer
	$(PYTHON) scripts/records.py dac-transfer $(RECORDS_OUT)/dactransfer --target $@ --output doc/records/dac_transfer.csv

# 60 ns after the LO start at tt on a 0.5 ps grid, about 20 minutes on one core
record-settling: rtl layout
	$(SIGNOFF) sim $(RECORDS) settling --corner tt --samples 0 --out $(RECORDS_OUT)/settling
	$(PYTHON) scripts/records.py settling $(RECORDS_OUT)/settling --target $@ --output doc/records/settling.csv

record-if-response: rtl layout
	$(SIGNOFF) sim $(RECORDS) ifbw --corner $(RECORD_CORNERS) -j $(RECORD_JOBS) --out $(RECORDS_OUT)/ifbw
	$(PYTHON) scripts/records.py if-response $(RECORDS_OUT)/ifbw --target $@ --output doc/records/if_response.csv --touchstone 'rf_port_sweep_{corner}.s1p'

# The code is set by operating points rather than by the product's search, about 3.5 minutes a run at tt.
# LO_CORNERS can hold fewer corners when time is short.
LO_CORNERS ?= tt,fast_hot,slow_cold
LO_GHZ := 55,57,59,61,63,65
LO_DBM := -6,-3,0,3,6

record-lo-frequency: rtl layout
	$(SIGNOFF) sim $(RECORDS) lofrequency --corner $(LO_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(RECORDS_OUT)/lofrequency
	$(PYTHON) scripts/records.py lo-frequency $(RECORDS_OUT)/lofrequency --lo-ghz $(LO_GHZ) --corners $(LO_CORNERS) --target $@ --output doc/records/lo_frequency.csv

record-lo-power: rtl layout
	$(SIGNOFF) sim $(RECORDS) lopower --corner $(LO_CORNERS) --samples 0 -j $(RECORD_JOBS) --out $(RECORDS_OUT)/lopower
	$(PYTHON) scripts/records.py lo-power $(RECORDS_OUT)/lopower --lo-dbm=$(LO_DBM) --corners $(LO_CORNERS) --target $@ --output doc/records/lo_power.csv

# Fails while a record is missing, after drawing the others
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --records doc/records --output doc

# RUN names the signoff run whose table is written, e.g. RUN="signoff run of signoff/downmixer.toml at commit abc1234"
datasheet-table:
	test -n "$(RUN)" || { echo "RUN must name the signoff run"; exit 1; }
	$(PYTHON) scripts/datasheet_table.py $(SPEC) --config $(CONFIG) --run "$(RUN)" --datasheet doc/datasheet.md
