# Quadrature receive demodulator

PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
GDS := $(foreach cell,mixer_quad lo_rccr inject,build/gds/$(cell).gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout sim check test clean

all: logic layout

include logic/logic.mk

# DRAWN CORE, ONE GDS PER CELL
layout: $(GDS)

$(GDS) &: layout/core.py
	@mkdir -p build/gds
	$(LAYOUT_PYTHON) layout/core.py build/gds

# TONE BENCH AT TYPICAL
sim: all
	signoff sim signoff/demod.toml tone --corner tt

# WHOLE SIGN-OFF, EVERY CONFIGURATION
check: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MEASUREMENT TESTS
test:
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build

# RECORDED RUNS, OUTSIDE CI
.PHONY: sequence sweep-angle sweep-carrier step-check crossings blocker-mismatch picture
sequence: all
	signoff sim signoff/demod.toml sequence --corner tt --samples 0 --out build/sequence

sweep-angle: all
	$(PYTHON) benches/sweep.py angle

sweep-carrier: all
	$(PYTHON) benches/sweep.py carrier

blocker-mismatch: all
	signoff sim benches/mismatch.toml blocker --corner ss_cold --samples 10 -j 2 --out build/blocker_mismatch

step-check: all
	$(PYTHON) benches/sweep.py step

crossings: all
	$(PYTHON) benches/crossings.py

picture: layout
	$(LAYOUT_PYTHON) layout/core.py build/gds doc/core.png
