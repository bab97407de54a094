FLOW_GDS := build/flow/orfs/results/ihp-sg13g2/ctrl/base/6_final.gds

.PHONY: flow flow-png

flow:
	python3 flow/run.py

$(FLOW_GDS):
	python3 flow/run.py

flow-png: doc/ctrl_routed.png

doc/ctrl_routed.png: $(FLOW_GDS) flow/image.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_PYTHON) flow/image.py $(FLOW_GDS) $@
