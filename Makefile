SHELL := /bin/bash
PY ?= python3
ALL_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the drawn core's configuration first: it is the shorter
CONFIGS := $(filter %_core.toml,$(ALL_CONFIGS)) $(filter-out %_core.toml,$(ALL_CONFIGS))
CONFIG := signoff/kilonotch.toml
DEPS := build/pydeps/.installed
export PYTHONPATH := $(CURDIR):$(CURDIR)/build/pydeps

.PHONY: all deps tables netlist core rtl gds layout typ corners ringdown crossings budget test pytest results spectrum datasheet logic flow commit-stamp

all: core rtl gds

# Python packages the project imports
deps: $(DEPS)
$(DEPS): requirements.txt
	rm -rf build/pydeps
	$(PY) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore --target build/pydeps -r requirements.txt
	touch $@

# gm/ID, ID/W, gm/gds, fT and Cgg/gm tables under build/tables/
tables: deps
	$(PY) -m kilonotch.tables

# kn_core's netlist from its unit map
netlist:
	$(PY) -m kilonotch.gen_core

# the committed netlist is the generator's
core: netlist
	git diff --exit-code -- circuit/kn_core.spice || { echo "circuit/kn_core.spice differs from its generator's output"; exit 1; }

# kn_ctrl for ngspice's d_cosim (Icarus)
rtl: build/rtl/kn_ctrl.vvp
build/rtl/kn_ctrl.vvp: rtl/kn_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# kn_core drawn from the same unit map: build/gds/kn_core.gds
gds: deps netlist
	$(PY) layout/kn_core.py

# the same, with its picture for the datasheet (docs/kn_core_layout.png)
layout: deps netlist
	$(PY) layout/kn_core.py --png docs/kn_core_layout.png

# whole modulator at typical, -6 dBFS tone 50 kHz above fs/4
typ: deps all
	signoff sim $(CONFIG) modulator --corner tt

# ring-down of the opened loop at typical
ringdown: deps all
	signoff sim $(CONFIG) ringdown --corner tt

# every bench at every corner, with the fixed-seed mismatch runs
corners: deps all
	signoff run $(CONFIG)

# each block's shortest bench at the crossings of the specification's ranges
crossings: deps all
	$(PY) -m kilonotch.crossings

# error budget from the Forward-Euler pole equations
budget: deps
	$(PY) -m kilonotch.budget

pytest: deps
	$(PY) -m pytest -q tests

# the README's test command: pytest, then signoff run whole on each configuration
test: deps all pytest
	@$(MAKE) --no-print-directory commit-stamp
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done

# kn_ctrl's Icarus benches, into build/logic
logic:
	sh tests/logic/run.sh tb
	sh tests/logic/run.sh reset

# kn_ctrl through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh build/flow

# the commit the sign-off's results come from, for the datasheet
commit-stamp:
	@mkdir -p build/signoff
	@{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } | paste -sd' ' > build/signoff/commit.txt

# the sign-off's results, run once if missing
results: deps all
	@test -f build/signoff/commit.txt || $(MAKE) --no-print-directory commit-stamp
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  test -f build/signoff/$$name/report.json || signoff run $$config || exit 1; \
	done

# model spectra at tt and the worst corner, SNDR against level: docs/plots/
spectrum: deps all
	$(PY) -m kilonotch.spectrum --corners

# docs/datasheet.md and its plots from the sign-off's results
datasheet: results spectrum
	$(PY) -m kilonotch.datasheet
