BUILD ?= build
VENV ?= $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv test signoff pending plots clean

all: venv model-osdi ctrl-cosim

include mk/*.mk

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

test: all tracker-test ctrl-cosim-smoke
	$(PYTHON) -m pytest -q tests

# One slot a core; the benches' own ngspice runs share the same count of slots (model/sim.py).
CORES ?= $(shell nproc)

signoff: all
	signoff run -j $(CORES) signoff/tyrstrobe.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# The oscillator, model and loop benches draw their plots in the sign-off run folder; these copies are committed.
plots:
	mkdir -p doc/img
	cp build/signoff/tyrstrobe/spec/vco/typical/tuning.png doc/img/tuning_typical.png
	cp build/signoff/tyrstrobe/spec/loop/typical/lock.png doc/img/lock_typical.png
	cp build/signoff/tyrstrobe/spec/model/typical/noise_budget.png doc/img/noise_typical.png
