# Block testbenches at the crossings of supply, temperature and passives

CROSSINGS_BENCHES := bias_op stage_ramp ramp_core gate_driver logic_cosim comparator
CROSSINGS_CORNERS := ss_cold_1v7_low_rc,ff_hot_1v7,ff_hot_1v9_high_rc,ss_cold_1v9

.PHONY: crossings

# Every bench at every crossing, including those whose rows CI holds at one crossing
crossings: rtl build/.python-ready
	$(call record,crossings,build/sim/crossings,$(SIGNOFF) sim signoff/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j $(JOBS) --out build/sim/crossings)
