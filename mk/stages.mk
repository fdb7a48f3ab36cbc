# Bias, charge stages, capacitor array and ramp core: transistor benches

STAGES_BENCHES := bias_op stage_ramp ramp_core
STAGES_CORNERS := tt ss_cold ff_hot
SIGNOFF_JOBS ?= 2

.PHONY: stages-tt stages-corners $(foreach c,$(STAGES_CORNERS),$(addsuffix -$(c),$(addprefix stages-,$(STAGES_BENCHES))))

stages-tt: $(addsuffix -tt,$(addprefix stages-,$(STAGES_BENCHES)))

stages-corners: $(foreach c,$(STAGES_CORNERS),$(addsuffix -$(c),$(addprefix stages-,$(STAGES_BENCHES))))

# One rule per bench and corner, each with its own output folder
define stages_rule
stages-$(1)-$(2):
	signoff sim signoff/pestac.toml $(1) --corner $(2) -j $(SIGNOFF_JOBS) --out build/sim/$(1)-$(2)
endef
$(foreach b,$(STAGES_BENCHES),$(foreach c,$(STAGES_CORNERS),$(eval $(call stages_rule,$(b),$(c)))))
