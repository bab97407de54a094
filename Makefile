SHELL := /bin/bash
CELLS := mirror comparator divider delay ls_up ls_down supply_ok
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON := build/venv/bin/python
BENCH ?= function
CORNER ?= typical

.PHONY: all netlists venv sim typical datasheet test ci clean

all: netlists ctrl venv

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@test -s $@

include rtl/ctrl.mk
include layout/rules.mk
include layout/layout.mk
include flow/flow.mk
include model/injection.mk

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy pytest matplotlib klayout
	touch $@

# one bench at one corner
sim: all layout
	signoff sim signoff/monitor.toml $(BENCH) --corner $(CORNER)

# the whole monitor at the typical corner, no mismatch samples, benches side by side
TYPICAL := trip release wake assert emi function

typical: all layout
	@mkdir -p build/typical
	@pids=""; for bench in $(TYPICAL); do \
		signoff sim signoff/monitor.toml $$bench --corner typical --samples 0 > build/typical/$$bench.log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(TYPICAL:%=build/typical/%.log); \
	exit $$status

# datasheet and README tables and plots from a finished signoff run of the monitor
VALUES ?= build/signoff/monitor/spec/values.csv
RUNS ?= $(dir $(VALUES))
RUN ?= the last signoff run in build/signoff

datasheet: venv
	$(PYTHON) model/datasheet.py $(VALUES) --runs $(RUNS) --run "$(RUN)"

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) drc lvs-kit rules
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

ci: test

clean:
	rm -rf build
