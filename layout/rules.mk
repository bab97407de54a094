CORE_GDS := build/layout/core.gds
CORE_SCHEMATIC := build/core/core.spice

.PHONY: rules

all: $(CORE_SCHEMATIC)

# the project's own LU.b and wide-line spacing checks on the drawn core
rules: venv $(CORE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS)

# wire loads are dropped because LVS takes them for ideal elements, and the drawn core has its own
$(CORE_SCHEMATIC): spice/core.spice build/xschem/mirror.spice build/xschem/comparator.spice
	@mkdir -p $(@D)
	sed '/cparasitic/d' $^ > $@
