# Pestac comparator, gate driver and clock buffer benches

SIGNOFF ?= signoff
SIGNOFF_CONFIG ?= signoff/pestac.toml
COMPARATOR_CORNERS := tt ss_cold ff_hot

COMPARATOR_RUNS := $(addprefix comparator-,$(COMPARATOR_CORNERS))
GATE_DRIVER_RUNS := $(addprefix gate_driver-,$(COMPARATOR_CORNERS))

.PHONY: comparator-corners gate_driver-corners $(COMPARATOR_RUNS) $(GATE_DRIVER_RUNS)

comparator-corners: $(COMPARATOR_RUNS)
gate_driver-corners: $(GATE_DRIVER_RUNS)

# The clock buffer is inside the comparator, so its delay comes from the comparator bench.
$(COMPARATOR_RUNS): comparator-%:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) comparator --corner $* -j 2 --out build/sim/comparator-$*

$(GATE_DRIVER_RUNS): gate_driver-%:
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) gate_driver --corner $* -j 2 --out build/sim/gate_driver-$*
