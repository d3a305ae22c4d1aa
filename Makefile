PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downmixer.toml
CONFIGS := signoff/downmixer.toml signoff/vmix_core.toml
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
GDS := build/gds/vmix_core.gds
CORNER ?= tt
JOBS ?=
VVP := build/rtl/trim_ctrl.vvp

.PHONY: all sim check test signoff rtl layout plot bench clean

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

clean:
	rm -rf build
