# Datasheet: plots, row table and the standby current by block

# By default every plot comes from the folder of make signoff. A folder of separate runs may
# name the canary runs with {corner} in place of each corner's name.
DATASHEET_RUN ?= build/signoff/avertbitloss
CANARY_RUNS ?= $(DATASHEET_RUN)
LDO_RUN ?= $(DATASHEET_RUN)
SEQUENCE_RUN ?= $(DATASHEET_RUN)
MODEL_RUN ?= $(DATASHEET_RUN)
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
