# hostim controller rules

# Locate the project from this file, so that it works included or alone
RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
RTL_SOURCES := $(RTL_ROOT)/rtl/hostim_ctrl.sv $(RTL_ROOT)/rtl/hostim_ctrl_cosim.sv
RTL_COSIM := $(RTL_BUILD)/hostim_ctrl_cosim.so
RTL_BENCH := $(RTL_BUILD)/hostim_ctrl_tb.vvp

# Keep the including file's default goal
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

.PHONY: cosim cosim-smoke ctrl-test ctrl-reset rtl-lint

# Build the d_cosim library
cosim: $(RTL_COSIM)

# vlnggen names its output after the first argument ending in .v, so the
# wrapper goes in through a .v link; Verilator reads it as SystemVerilog.
# vlnggen exits 0 on failure, so the library's presence is the verdict,
# and the port order in its headers is checked against the bit map.
$(RTL_COSIM): $(RTL_SOURCES) $(RTL_ROOT)/mk/rtl.mk
	@echo "cosim: building $@ with ngspice vlnggen"
	rm -rf $(RTL_BUILD)/hostim_ctrl_cosim_obj_dir $@
	mkdir -p $(RTL_BUILD)
	ln -sf ../../rtl/hostim_ctrl_cosim.sv $(RTL_BUILD)/hostim_ctrl_cosim.v
	cd $(RTL_BUILD) && ngspice vlnggen -- --build-jobs 1 \
	  hostim_ctrl_cosim.v ../../rtl/hostim_ctrl.sv > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -n 30 $(RTL_BUILD)/vlnggen.log; echo "cosim: build failed, see $(RTL_BUILD)/vlnggen.log"; exit 1; }
	@grep -o 'VL_DATA(,d[a-z_]*' $(RTL_BUILD)/hostim_ctrl_cosim_obj_dir/inputs.h $(RTL_BUILD)/hostim_ctrl_cosim_obj_dir/outputs.h \
	  | sed 's/.*,//' | tr '\n' ' ' | grep -qx 'din dout_high dout_middle dout_low ' \
	  || { rm -f $@; echo "cosim: unexpected port order in $(RTL_BUILD)/hostim_ctrl_cosim_obj_dir"; exit 1; }
	@echo "cosim: built $@"

# Load the library in ngspice
cosim-smoke: $(RTL_COSIM)
	@echo "cosim-smoke: running tests/ctrl/cosim_smoke.sp"
	cd $(RTL_ROOT) && ngspice -b tests/ctrl/cosim_smoke.sp > $(RTL_BUILD)/cosim_smoke.log 2>&1 || true
	@grep '^cosim_smoke:' $(RTL_BUILD)/cosim_smoke.log || true
	@grep -q '^cosim_smoke: PASS' $(RTL_BUILD)/cosim_smoke.log || { echo "cosim-smoke: failed, see $(RTL_BUILD)/cosim_smoke.log"; exit 1; }

# Run the controller bench
ctrl-test: $(RTL_BENCH)
	vvp -n $(RTL_BENCH)

# Build the bench
$(RTL_BENCH): $(RTL_ROOT)/rtl/hostim_ctrl.sv $(RTL_ROOT)/tests/ctrl/hostim_ctrl_tb.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# Count unknown outputs around resets
# RESET_RTL names another copy of the controller, as the reset test's own test does.
RESET_RTL ?= $(RTL_ROOT)/rtl/hostim_ctrl.sv
RESET_BUILD ?= $(RTL_BUILD)/reset

ctrl-reset:
	@echo "ctrl-reset: $(RESET_RTL)"
	@mkdir -p $(RESET_BUILD)
	@iverilog -g2012 -Wall -Wno-timescale -o $(RESET_BUILD)/hostim_ctrl_reset_tb.vvp \
	  $(RESET_RTL) $(RTL_ROOT)/tests/ctrl/hostim_ctrl_reset_tb.sv
	@vvp -n $(RESET_BUILD)/hostim_ctrl_reset_tb.vvp

# Lint the logic
rtl-lint:
	verilator --lint-only -Wall --top-module hostim_ctrl_cosim $(RTL_SOURCES)

# Restore the default goal
ifneq ($(RTL_SAVED_GOAL),)
.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
endif
