# Controller through the stock OpenROAD flow (sky130hd, slow and fast corners)
FLOW_DIR := build/flow

.PHONY: flow
flow:
	bash flow/run.sh $(FLOW_DIR)
