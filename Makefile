# avertbitloss build and benches
CONFIG := signoff/avertbitloss.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all netlists layout layout-plots test retention canary ldo cell-margin signoff clean canary-map recal crossings retention-30

all: netlists cosim layout

include mk/*.mk

netlists: spice/sram_array.spice spice/rail_dac.spice benches/periphery.spice

spice/sram_array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py $@

spice/rail_dac.spice: scripts/gen_rail_dac.py
	$(PYTHON) scripts/gen_rail_dac.py $@

benches/periphery.spice: scripts/gen_periphery.py
	$(PYTHON) scripts/gen_periphery.py $@

# drawn canary set
layout: build/gds/canary_set.gds

build/gds/canary_set.gds: scripts/canary_layout.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) scripts/canary_layout.py $@

# pictures of the drawn set for doc/canary_layout.rst
layout-plots: layout
	$(KLAYOUT_PYTHON) scripts/layout_plot.py build/gds/canary_set.gds doc

# one bench at one corner, while designing
retention: all
	signoff sim $(CONFIG) retention --corner $(CORNER)

canary: all
	signoff sim $(CONFIG) canary --corner $(CORNER)

ldo: all
	signoff sim $(CONFIG) ldo_loop --corner $(CORNER)

cell-margin: all
	signoff sim $(CONFIG) cell_margin --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# canary map, all five corners (long; results are recorded in doc/canary_map.rst)
canary-map:
	for corner in tt ss_cold ff_hot sf_hot fs_hot; do $(PYTHON) scripts/canary_map.py $$corner || exit 1; done

# Recalibration record (long; results in doc/recalibration.rst): fs and ss dice searched at 0 C,
# their stored rail held against the worst cell at 0 C plus the stated rise and at 70 C
RECAL_RISE ?= 25
recal: all
	RETENTION_HOLD_TEMPS=$(RECAL_RISE),70 signoff sim $(CONFIG) retention --corner fs_hot --at temp=0 \
		--samples 3 --out build/recal/fs_0c
	RETENTION_HOLD_TEMPS=$(RECAL_RISE),70 signoff sim $(CONFIG) retention --corner ss_cold \
		--samples 3 --out build/recal/ss_0c

# Each block's shortest bench at the crossings of the ranges (results in doc/crossings.rst)
crossings: all
	status=0; for corner in ss_cold ff_hot_low_vdd ss_cold_low_rc ff_hot_high_rc; do \
		signoff sim benches/crossings.toml canary ldo_loop cell_margin --corner $$corner --samples 0 \
			--out build/crossings/$$corner || status=1; done; exit $$status

# Thirty mismatch samples of the retention bench at tt (long; results in doc/retention_30.rst).
# Five runs at a time keep within the memory of a 24 GB machine.
SAMPLES_JOBS ?= 5
retention-30: all
	signoff sim $(CONFIG) retention --corner tt --samples 30 -j $(SAMPLES_JOBS) --out build/retention_30
