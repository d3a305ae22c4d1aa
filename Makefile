PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/downmixer.toml
CORNER ?= tt
VVP := build/rtl/trim_ctrl.vvp

.PHONY: all sim check test signoff rtl bench clean

all: rtl

# RTL FOR D_COSIM
rtl: $(VVP)

$(VVP): $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -s trim_ctrl_cosim -o $@ $^

# SIMULATION
sim: rtl
	$(SIGNOFF) sim $(CONFIG) chip --corner $(CORNER)

bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf build
