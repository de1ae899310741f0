# Tracker testbench, loop logic cosim library and its smoke deck

BUILD ?= build
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen
RTL_SOURCES := rtl/tracker.sv rtl/loop_logic.sv
COSIM_DIR := $(BUILD)/cosim

.PHONY: tracker-test cosim cosim-smoke

tracker-test: $(RTL_SOURCES) tests/tracker_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/tracker_tb.vvp $(RTL_SOURCES) tests/tracker_tb.sv
	vvp -n $(BUILD)/rtl/tracker_tb.vvp

cosim: $(COSIM_DIR)/loop_logic.so

# vlnggen names its library after the first argument ending in .v and writes it into the
# working directory (a .sv top gives a bare ".so"), so we build from a renamed copy. It also
# exits 0 when Verilator fails, hence the test for the library.
$(COSIM_DIR)/loop_logic.so: $(RTL_SOURCES)
	rm -rf $(COSIM_DIR)/loop_logic_obj_dir $@
	mkdir -p $(COSIM_DIR)
	cp rtl/loop_logic.sv $(COSIM_DIR)/loop_logic.v
	cp rtl/tracker.sv $(COSIM_DIR)/tracker.sv
	cd $(COSIM_DIR) && ngspice -- $(VLNGGEN) loop_logic.v tracker.sv > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

cosim-smoke: $(COSIM_DIR)/loop_logic.so
	cd $(COSIM_DIR) && ngspice -b $(CURDIR)/tests/cases/cosim_smoke.sp
