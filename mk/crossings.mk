# Crossings of the specification's ranges, outside CI: slow process and low supply when cold, fast process
# and high supply when hot. Each bench prints its figures; doc/design.rst keeps the results.

CROSSING_BENCHES ?= vco loop

.PHONY: crossings

crossings: all
	signoff sim signoff/tyrstrobe.toml $(CROSSING_BENCHES) --corner slow --at temp=-40 --out $(BUILD)/crossings/slow_cold
	signoff sim signoff/tyrstrobe.toml $(CROSSING_BENCHES) --corner fast --at temp=125 --out $(BUILD)/crossings/fast_hot

