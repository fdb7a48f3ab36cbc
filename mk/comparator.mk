# Pestac comparator, gate driver and clock buffer benches

SIGNOFF ?= signoff
SIGNOFF_CONFIG ?= signoff/pestac.toml
COMPARATOR_CORNERS := tt ss_cold ff_hot

COMPARATOR_RUNS := $(addprefix comparator-,$(COMPARATOR_CORNERS))
GATE_DRIVER_RUNS := $(addprefix gate_driver-,$(COMPARATOR_CORNERS))

.PHONY: comparator-corners comparator-offset comparator-range gate_driver-corners $(COMPARATOR_RUNS) $(GATE_DRIVER_RUNS)

comparator-corners: $(COMPARATOR_RUNS)
gate_driver-corners: $(GATE_DRIVER_RUNS)

# The clock buffer feeds the comparator's latch, so its gating is exercised by the comparator bench.
$(COMPARATOR_RUNS): comparator-%:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) comparator --corner $* -j 2 --out build/sim/comparator-$*

# Threshold of each stage's path over the 30 fixed-seed mismatch samples at typical
comparator-offset:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) comparator_offset --corner tt --samples 30 -j 3 --out build/sim/comparator-offset

# Every terminal voltage of the comparator alone, unbalanced both ways while strobed, at the three corners
comparator-range:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) comparator_range --corner tt,ss_cold,ff_hot -j 3 --out build/sim/comparator-range

$(GATE_DRIVER_RUNS): gate_driver-%:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) gate_driver --corner $* -j 2 --out build/sim/gate_driver-$*
