# Conversion-control logic: RTL builds and the Icarus bench

IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC_RTL   := rtl/pestac_ctrl.sv rtl/pestac_delay.sv
LOGIC_BUILD := build/rtl

.PHONY: rtl rtl-test logic

rtl: $(LOGIC_BUILD)/pestac_bench.vvp

# The bench file goes first so its timescale also covers the RTL modules.
$(LOGIC_BUILD)/pestac_bench.vvp: bench_rtl/pestac_bench.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

$(LOGIC_BUILD)/tb_pestac_ctrl.vvp: tests/rtl/tb_pestac_ctrl.sv $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

rtl-test: $(LOGIC_BUILD)/tb_pestac_ctrl.vvp
	@$(VVP) -n $< | tee $(LOGIC_BUILD)/tb_pestac_ctrl.log
	@tail -n 1 $(LOGIC_BUILD)/tb_pestac_ctrl.log | grep -Eq '^[1-9][0-9]* passed, 0 failed$$'

# Self-checking bench around the model, with the reset test
logic:
	$(PYTHON) -m pestac.logic --folder build/logic
