KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/core.gds

.PHONY: layout drc lvs-kit layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/core.py $@

# density is left to the chip's fill, as for any block
drc: $(LAYOUT_GDS)
	rm -rf build/layout/drc
	$(KLAYOUT_PYTHON) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$(LAYOUT_GDS) --topcell=core \
		--mp=1 --no_density --density_thr=1 --run_dir=build/layout/drc > build/layout/drc.log 2>&1; \
		status=$$?; errors=$$(cat build/layout/drc/*.lyrdb | grep -c '<item>'); \
		echo "DRC errors: $$errors"; grep "Violated rules" build/layout/drc.log; \
		test $$status -eq 0 -a $$errors -eq 0

# the kit's reader takes kit devices as M, C and R elements, not as subcircuit calls
build/layout/core_kit.spice: $(CORE_SCHEMATIC)
	@mkdir -p $(@D)
	sed -E '/ (sg13_hv_[np]mos|cap_cmim|rppd|rhigh) /s/^X//' $< > $@

lvs-kit: $(LAYOUT_GDS) build/layout/core_kit.spice
	rm -rf build/layout/lvs
	$(KLAYOUT_PYTHON) $(KLAYOUT_TECH)/tech/lvs/run_lvs.py --layout=$(LAYOUT_GDS) --netlist=build/layout/core_kit.spice \
		--topcell=core --run_dir=build/layout/lvs > build/layout/lvs.log 2>&1; \
		grep -E "Netlists (don't )?match" build/layout/lvs.log; \
		grep -q "Congratulations! Netlists match" build/layout/lvs.log

layout-png: doc/core_layout.png

doc/core_layout.png: $(LAYOUT_GDS) layout/core.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) layout/core.py --png $@ $(LAYOUT_GDS)
