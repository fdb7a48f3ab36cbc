# Pestac: simulation, tests and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)
, := ,
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RESULTS := results

.PHONY: typ corners mc test pytest signoff core model model-agreement flow gate-level datasheet clean

# Sweep record
# A sweep's printed lines and signoff's table go to $(RESULTS)/NAME.md whether it passes or fails, and make
# exits with the sweep's status. $(1) is the name, $(2) the out folder and $(3) the command.
define record
	@mkdir -p $(RESULTS) $(dir $(2))
	@rm -f $(2)/spec/table.md $(2)/spec/values.csv
	@{ $(3) 2>&1; echo "exit status $$?"; } | tee $(2).log
	@{ echo "# make $(1)"; echo; \
	   echo "Command: \`$(strip $(3))\`, on $$(git describe --always --dirty 2>/dev/null || echo 'no git'), $$(tail -n 1 $(2).log)."; \
	   echo; echo "## Printed"; echo; echo '```'; sed '$$d' $(2).log; echo '```'; \
	   echo; echo "## Table"; echo; \
	   if [ -f $(2)/spec/table.md ]; then cat $(2)/spec/table.md; else echo "signoff left no table."; fi; \
	   echo; echo "## Values"; echo; echo '```'; \
	   if [ -f $(2)/spec/values.csv ]; then cat $(2)/spec/values.csv; else echo "signoff left no values."; fi; \
	   echo '```'; } > $(RESULTS)/$(1).md
	@echo "recorded in $(RESULTS)/$(1).md"
	@tail -n 1 $(2).log | grep -qx 'exit status 0'
endef

include mk/logic.mk
include mk/stages.mk
include mk/comparator.mk
include mk/core.mk
include mk/crossings.mk

# Python packages of the measurement code, installed once
build/.python-ready: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(@D) && touch $@

# Whole channel at typical, printing the codes of its delays
typ: rtl build/.python-ready
	$(call record,typ,build/sim/typ,$(SIGNOFF) sim signoff/pestac.toml channel --corner tt --samples 0 -j $(JOBS) --out build/sim/typ)

corners: rtl build/.python-ready
	$(call record,corners,build/sim/corners,$(SIGNOFF) sim signoff/pestac.toml channel linearity noise bottom_codes --corner tt$(,)ss_cold$(,)ff_hot --samples 0 -j $(JOBS) --out build/sim/corners)

mc: rtl build/.python-ready
	$(call record,mc,build/sim/mc,$(SIGNOFF) sim signoff/pestac.toml channel --corner tt --samples 30 -j $(JOBS) --out build/sim/mc)

# Tests, then sign-off of every configuration
test: pytest rtl-test signoff

pytest: build/.python-ready
	$(PYTHON) -m pytest -q tests

# The channel configuration keeps every core busy for most of an hour and leaves them idle while its faults
# run, so the smaller configurations run beside it on one job each, their logs printed after it.
LONG_CONFIG := signoff/pestac.toml
SIDE_CONFIGS := $(filter-out $(LONG_CONFIG),$(CONFIGS))

signoff: rtl core build/.python-ready
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/logs && rm -f build/logs/side-failed
	@status=0; \
	( for config in $(SIDE_CONFIGS); do \
	    $(SIGNOFF) run $$config -j 1 > build/logs/$$(basename $$config .toml).log 2>&1 || echo $$config >> build/logs/side-failed; \
	done ) & side=$$!; \
	$(SIGNOFF) run $(LONG_CONFIG) -j $(JOBS) || status=1; \
	wait $$side || status=1; \
	for config in $(SIDE_CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	if [ -f build/logs/side-failed ]; then echo "failed: $$(cat build/logs/side-failed)"; status=1; fi; \
	exit $$status

# Conversion control through the stock OpenROAD flow, with its figures
flow:
	$(PYTHON) flow/run_flow.py build/flow/make
	$(PYTHON) -m pestac.flow_report build/flow/make

# Routed logic in Icarus with the flow's delays at three corners, around the model with nominal parameters,
# and the stop flip-flops' aperture from OpenSTA. The bench runs the flow itself, about 6 minutes.
gate-level: build/.python-ready
	$(call record,gate-level,build/sim/gate-level,$(SIGNOFF) sim signoff/pestac.toml gate_level --corner tt -j 1 --out build/sim/gate-level)

# Real-number model: fit at typical and its code-density test. The fitted parameters are left in
# build/sim/model/spec/code_density/tt/model_parameters.txt.
model: core build/.python-ready
	$(call record,model,build/sim/model,$(SIGNOFF) sim signoff/pestac.toml code_density --corner tt -j 1 --out build/sim/model)

# The model against the whole channel at the seven delays, about 30 minutes on two threads
model-agreement: rtl core build/.python-ready
	$(call record,model-agreement,build/sim/model-agreement,$(SIGNOFF) sim signoff/pestac.toml model --corner tt -j 1 --out build/sim/model-agreement)

# Datasheet plots from fresh runs. A row that misses still leaves its logs, so the plots are drawn from what
# the benches printed, and the generator fails on any log that is missing or unreadable.
datasheet: rtl core build/.python-ready
	-$(SIGNOFF) sim signoff/pestac.toml linearity noise code_density --corner tt$(,)ss_cold$(,)ff_hot --samples 0 -j $(JOBS) --out build/sim/datasheet
	-$(SIGNOFF) sim signoff/pestac.toml model --corner tt -j $(JOBS) --out build/sim/datasheet-model
	$(PYTHON) doc/datasheet.py --run build/sim/datasheet build/sim/datasheet-model
	$(LAYOUT_PYTHON) doc/plot_layout.py

clean:
	rm -rf build
