# Control logic: its d_cosim library, smoke deck and Icarus benches

BUILD ?= build
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
CTRL_SOURCES := rtl/ctrl.sv rtl/ctrl_seq.sv rtl/ctrl_regs.sv rtl/fb_counter.sv rtl/ref_watchdog.sv rtl/reset_sync.sv rtl/tracker.sv
CTRL_COSIM_DIR := $(BUILD)/cosim

.PHONY: ctrl-cosim ctrl-cosim-smoke logic-bench

ctrl-cosim: $(CTRL_COSIM_DIR)/ctrl_cosim.so

# Built from a renamed .v copy, as vlnggen names its library after the first .v argument, and
# checked for, as vlnggen exits 0 when Verilator fails. vlnggen hands its other arguments to
# Verilator, so --x-initial-edge reaches it: Verilator then sees the asynchronous reset's edge at
# time 0, and ctrl's outputs take their reset values from the first instant rather than 0.
$(CTRL_COSIM_DIR)/ctrl_cosim.so: rtl/ctrl_cosim.sv $(CTRL_SOURCES) mk/logic.mk
	rm -rf $(CTRL_COSIM_DIR)/ctrl_cosim_obj_dir $(CTRL_COSIM_DIR)/ctrl_src $@
	mkdir -p $(CTRL_COSIM_DIR)/ctrl_src
	cp rtl/ctrl_cosim.sv $(CTRL_COSIM_DIR)/ctrl_cosim.v
	cp $(CTRL_SOURCES) $(CTRL_COSIM_DIR)/ctrl_src/
	cd $(CTRL_COSIM_DIR) && ngspice -- $(VLNGGEN) --x-initial-edge ctrl_cosim.v $(addprefix ctrl_src/,$(notdir $(CTRL_SOURCES))) > ctrl_vlnggen.log 2>&1
	test -f $@ || { cat $(CTRL_COSIM_DIR)/ctrl_vlnggen.log; exit 1; }

ctrl-cosim-smoke: $(CTRL_COSIM_DIR)/ctrl_cosim.so
	cd $(CTRL_COSIM_DIR) && ngspice -b $(CURDIR)/tests/cases/ctrl_cosim_smoke.sp

logic-bench:
	SIGNOFF_DIR=$(BUILD)/logic python3 -m model.logic
