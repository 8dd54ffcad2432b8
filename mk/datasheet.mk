# Datasheet: plots, row table and the standby current by block

CANARY_RUNS ?= build/datasheet/canary_{corner}
LDO_RUN ?= build/datasheet/ldo_loop_tt
SEQUENCE_RUN ?= build/datasheet/retention_tt
MODEL_RUN ?= build/datasheet/model_tt
TABLE_RUNS ?= build/signoff/avertbitloss build/signoff/canary_set
STANDBY_RUN ?= build/standby

.PHONY: plots datasheet-table standby

plots:
	$(PYTHON) scripts/plots.py --canary '$(CANARY_RUNS)' --ldo $(LDO_RUN) --sequence $(SEQUENCE_RUN) \
		--model $(MODEL_RUN) --out doc

datasheet-table:
	$(PYTHON) scripts/datasheet_table.py $(TABLE_RUNS) --out doc/datasheet_table.rst

# sleep state of every block at tt, outside CI
standby: all
	signoff sim benches/standby.toml standby --corner tt --samples 0 -j 1 --out $(STANDBY_RUN)
