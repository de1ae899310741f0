BUILD ?= build
VENV ?= $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all venv test signoff pending clean

all: venv model-osdi cosim

include mk/*.mk

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/stamp

test: all tracker-test cosim-smoke
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tyrstrobe.toml

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
