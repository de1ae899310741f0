# Tracker testbench

BUILD ?= build

.PHONY: tracker-test

tracker-test: rtl/tracker.sv tests/tracker_tb.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/tracker_tb.vvp rtl/tracker.sv tests/tracker_tb.sv
	vvp -n $(BUILD)/rtl/tracker_tb.vvp
