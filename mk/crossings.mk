# Crossings of the specification's ranges, outside CI: slow process and low supply when cold, fast process
# and high supply when hot. Every bench that holds transistors runs there, the mismatch benches on a few
# samples. doc/design.rst keeps the results, failures too.

CROSSING_BENCHES ?= vco trim quad model loop startup
CROSSING_SAMPLES ?= 3
CROSSING_CORES ?= $(shell nproc)
CROSSING_SIM = signoff sim signoff/tyrstrobe.toml $(CROSSING_BENCHES) -j $(CROSSING_CORES) --samples $(CROSSING_SAMPLES)

.PHONY: crossings

# both crossings run even when the first fails, and the target fails if either did
crossings: all
	status=0; \
	$(CROSSING_SIM) --corner slow --at temp=-40 --out $(BUILD)/crossings/slow_cold || status=1; \
	$(CROSSING_SIM) --corner fast --at temp=125 --out $(BUILD)/crossings/fast_hot || status=1; \
	exit $$status
