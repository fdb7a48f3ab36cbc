# Pestac: simulation, tests and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: typ corners mc test pytest signoff core model flow datasheet clean

include mk/logic.mk
include mk/stages.mk
include mk/comparator.mk

# Python packages of the measurement code, installed once
build/.python-ready: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# Whole channel at typical, printing the codes of its delays
typ: rtl build/.python-ready
	$(SIGNOFF) sim signoff/pestac.toml channel --corner tt --samples 0 -j $(JOBS) --out build/sim/typ

corners: rtl build/.python-ready
	$(SIGNOFF) sim signoff/pestac.toml channel linearity noise --corner tt,ss_cold,ff_hot --samples 0 -j $(JOBS) --out build/sim/corners

mc: rtl build/.python-ready
	$(SIGNOFF) sim signoff/pestac.toml channel --corner tt --samples 30 -j $(JOBS) --out build/sim/mc

# Tests, then sign-off of every configuration
test: pytest rtl-test signoff

pytest: build/.python-ready
	$(PYTHON) -m pytest -q tests

signoff: rtl build/.python-ready
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Steps not built yet: each fails, and its rows stand in signoff/pending.
core model flow datasheet:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
