# Crossings of the specification's ranges, outside CI: slow process and low supply when cold, fast process
# and high supply when hot. Each bench prints its figures; doc/design.rst keeps the results. signoff/startup.toml
# is the sign-off configuration with the start-up bench added.

CROSSING_BENCHES ?= vco startup loop

.PHONY: crossings

crossings: all
	signoff sim signoff/startup.toml $(CROSSING_BENCHES) --corner slow --at temp=-40 --out $(BUILD)/crossings/slow_cold
	signoff sim signoff/startup.toml $(CROSSING_BENCHES) --corner fast --at temp=125 --out $(BUILD)/crossings/fast_hot

