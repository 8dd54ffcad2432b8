# Controller: Verilator library for d_cosim, Icarus testbench, synthesis check

COSIM_DIR := build/cosim
LOGIC_DIR := build/logic
CONTROLLER_RTL := rtl/controller.sv
COSIM_WRAPPER := cosim/controller_cosim.v
COSIM_CODE_OFFSET ?= 0

.PHONY: cosim cosim-smoke logic synth-check

cosim: $(COSIM_DIR)/controller_cosim.so $(COSIM_DIR)/controller_cosim.model

# vlnggen exits 0 even when Verilator fails, so we look for the library itself.
$(COSIM_DIR)/controller_cosim.so: $(COSIM_WRAPPER) $(CONTROLLER_RTL)
	rm -rf $(COSIM_DIR)/controller_cosim_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module controller_cosim \
		-GCODE_OFFSET=$(COSIM_CODE_OFFSET) \
		$(CURDIR)/$(COSIM_WRAPPER) $(CURDIR)/$(CONTROLLER_RTL) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(COSIM_DIR)/vlnggen.log; echo "vlnggen built no $@"; exit 1; }

# d_cosim opens its library relative to the working folder, which differs
# between a plain run and a sign-off run, so decks include this absolute path.
$(COSIM_DIR)/controller_cosim.model: $(COSIM_DIR)/controller_cosim.so
	printf '* made by make cosim\n.model controller_cosim d_cosim simulation="%s"\n' "$(CURDIR)/$<" > $@

cosim-smoke: cosim
	ngspice -b benches/cosim_smoke.sp > $(COSIM_DIR)/cosim_smoke.log 2>&1 || { cat $(COSIM_DIR)/cosim_smoke.log; exit 1; }
	@grep -E "^(cal_cycles|code|error|smoke_failures) = " $(COSIM_DIR)/cosim_smoke.log
	@grep -q "^smoke_failures = 0$$" $(COSIM_DIR)/cosim_smoke.log

logic:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/controller_tb.vvp $(CONTROLLER_RTL) rtl/controller_tb.sv
	vvp -n $(LOGIC_DIR)/controller_tb.vvp > $(LOGIC_DIR)/controller_tb.log
	@cat $(LOGIC_DIR)/controller_tb.log
	@grep -q "^[0-9]* passed, 0 failed$$" $(LOGIC_DIR)/controller_tb.log
	@grep -q "^reset_unknowns = 0$$" $(LOGIC_DIR)/controller_tb.log

synth-check:
	mkdir -p $(LOGIC_DIR)
	yosys -q -l $(LOGIC_DIR)/synth.log -p "read_slang $(CONTROLLER_RTL); synth -top controller; check -assert; stat"
