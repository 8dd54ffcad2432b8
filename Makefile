# avertbitloss build and benches
CONFIG := signoff/avertbitloss.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all netlists layout test retention canary ldo signoff clean canary-map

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

# one bench at one corner, while designing
retention: all
	signoff sim $(CONFIG) retention --corner $(CORNER)

canary: all
	signoff sim $(CONFIG) canary --corner $(CORNER)

ldo: all
	signoff sim $(CONFIG) ldo_loop --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# canary map, all five corners (long; results are recorded in doc/canary_map.rst)
canary-map:
	for corner in tt ss_cold ff_hot sf_hot fs_hot; do $(PYTHON) scripts/canary_map.py $$corner || exit 1; done
