# Canary bench over the range of rule 3 (long, outside CI; results in doc/canary_map.rst): each process
# at 0, 27 and 70 C and at both supply ends, each on the corner of its own process; the static
# sweeps from the canary bench, the decision trials from canary_trial

CANARY_GRID_DIR ?= build/canary_grid
CANARY_GRID_JOBS ?= 3
CANARY_GRID_CORNERS := tt ss_cold ff_hot sf_hot fs_hot
CANARY_GRID_TEMPS := 0,27,70
CANARY_GRID_VDDS := 1.62,1.98

.PHONY: canary-grid

canary-grid: layout
	mkdir -p $(CANARY_GRID_DIR)
	status=0; for corner in $(CANARY_GRID_CORNERS); do \
		signoff sim $(CONFIG) canary --corner $$corner --at temp=$(CANARY_GRID_TEMPS) --at vdd=$(CANARY_GRID_VDDS) \
			-j $(CANARY_GRID_JOBS) --out $(CANARY_GRID_DIR)/$$corner > $(CANARY_GRID_DIR)/$$corner.log 2>&1 || status=1; \
		signoff sim signoff/canary_set.toml canary_trial --corner $$corner --at temp=$(CANARY_GRID_TEMPS) \
			--at vdd=$(CANARY_GRID_VDDS) -j $(CANARY_GRID_JOBS) --out $(CANARY_GRID_DIR)/$${corner}_trial \
			> $(CANARY_GRID_DIR)/$${corner}_trial.log 2>&1 || status=1; \
	done; \
	$(PYTHON) scripts/canary_grid.py $(CANARY_GRID_DIR) --out $(CANARY_GRID_DIR)/grid.rst || status=1; exit $$status
