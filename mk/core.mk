# Ramp core layout, drawn by script

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/ramp_core.gds

core: $(CORE_GDS)

$(CORE_GDS): layout/ramp_core.py
	@mkdir -p $(@D)
	$(LAYOUT_PYTHON) layout/ramp_core.py $@
