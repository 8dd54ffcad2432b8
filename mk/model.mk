# Model records (long; results in doc/model_records.rst): the model's stored code at trim code 9 with
# the block runs at each point, over 0 to 70 C at each process's supply and over the supply range
# at each process's temperature

MODEL_RECORDS_DIR := build/model_records
MODEL_TEMPS := 0,5,10,15,20,25,30,35,40,45,50,55,60,65,70
MODEL_VDDS := 1.62,1.71,1.8,1.89,1.98
MODEL_JOBS ?= 2

.PHONY: model model-records

model: all
	signoff sim $(CONFIG) model --corner $(CORNER)

model-records: all
	status=0; for corner in tt ss_cold ff_hot sf_hot fs_hot; do \
		MODEL_SEARCH=0 signoff sim $(CONFIG) model --corner $$corner --at temp=$(MODEL_TEMPS) -j $(MODEL_JOBS) \
			--out $(MODEL_RECORDS_DIR)/$$corner/temp || status=1; \
		MODEL_SEARCH=0 signoff sim $(CONFIG) model --corner $$corner --at vdd=$(MODEL_VDDS) -j $(MODEL_JOBS) \
			--out $(MODEL_RECORDS_DIR)/$$corner/vdd || status=1; \
	done; \
	$(PYTHON) scripts/model_records.py $(MODEL_RECORDS_DIR) doc/model_records.rst || status=1; exit $$status
