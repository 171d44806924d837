# Quadrature receive demodulator

PYTHON ?= python3
comma := ,
space := $(empty) $(empty)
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
# numpy's BLAS takes its thread count at the first import in the process, which under unittest
# discover is whichever test module comes first, so the limit is set here
test:
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build

# RECORDED RUNS, OUTSIDE CI
.PHONY: lo-power pins sequence sweep-angle sweep-carrier carrier-study step-check crossings blocker-mismatch picture model-records plots loopback-cases
sequence: all
	signoff sim signoff/demod.toml sequence --corner tt --samples 0 --out build/sequence

lo-power: all
	signoff sim benches/records.toml lo_power --corner tt --out build/lo_power

pins: all
	signoff sim benches/records.toml pins --corner ff_hot_1v62_rhigh_chigh,$(subst $(space),$(comma),$(CORNERS)) --out build/pins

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

# the loopback procedure's test records: a good part, a dead I and a dead Q channel, from the
# loopback bench at tt; they are committed, so run this after a change of the chain
loopback-cases: all
	$(PYTHON) benches/procedure.py cases tests/cases

# the model bench at every corner and over temperature, the carrier record, then the tables
RECORDS := build/records
CORNERS := tt ss_cold ss_hot ff_hot
model-records: all
	signoff sim signoff/demod.toml model --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RECORDS)/model
	signoff sim signoff/demod.toml model --corner tt --at temp=-40,0,27,50,85 --out $(RECORDS)/temperature
	signoff sim benches/records.toml carrier --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RECORDS)/carrier
	$(PYTHON) model/records.py tag --out $(RECORDS) $(foreach c,$(CORNERS),$(c)=$(RECORDS)/model/spec/model/$(c)/model_params.json)
	$(PYTHON) model/records.py carrier --out $(RECORDS) $(foreach c,$(CORNERS),$(c)=$(RECORDS)/carrier/spec/carrier/$(c)/command.log)
	$(PYTHON) model/records.py noise --out $(RECORDS) $(foreach c,$(CORNERS),$(c)=$(RECORDS)/model/spec/model/$(c)/model_params.json) $$(find $(RECORDS)/temperature -name model_params.json | sort | sed 's|^\(.*\)/\([^/]*\)/model_params.json$$|\2=&|')

# the carrier model with the gate swing scaled 1.25 times, then clipped 0.8 V above vb_lo, and the
# candidate table of the LO path and bias
carrier-study: all
	signoff sim benches/records.toml carrier_study --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RECORDS)/carrier_study
	signoff sim benches/records.toml carrier_scaled --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RECORDS)/carrier_scaled
	signoff sim benches/records.toml carrier_clipped --corner $(subst $(space),$(comma),$(CORNERS)) --out $(RECORDS)/carrier_clipped

# datasheet plots from make model-records and make check, with a wake-up run of their own
plots: all
	signoff sim signoff/demod.toml wakeup --corner tt --out build/plots/wakeup
	$(PYTHON) doc/plots.py

picture: layout
	$(LAYOUT_PYTHON) layout/core.py build/gds doc/core.png
