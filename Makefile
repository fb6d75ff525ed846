# ERAS: `make` rebuilds every cell from source, signs it off and writes its views;
# `make test` runs the tests.  Both start with `make setup` (a .venv with pinned packages).
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
ERAS := $(VENV)/bin/eras
BUILD ?= build
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export OMP_WAIT_POLICY := passive
JOBS ?= $(shell nproc)

.PHONY: all setup cells signoff views char block test test-central test-sequential test-more clean

all: setup cells signoff char views block

setup: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q -e .
	touch $@

cells: setup
	$(ERAS) build all --out $(BUILD)/gds

signoff: cells
	$(ERAS) drc all eras_array_inv --run-dir $(BUILD)/drc
	$(ERAS) lvs all eras_array_inv --run-dir $(BUILD)/lvs

char: setup
	$(ERAS) char all --jobs $(JOBS) --run-dir $(BUILD)/char

views: setup
	$(ERAS) views all

block: setup
	$(ERAS) block --run-dir $(BUILD)/block

# Tests in the order the spec asks: central cells and the routed block, then sequential
# cells with their Liberty arcs, then further cells.
test: setup
	$(VENV)/bin/pytest -m "central" -x -q
	$(VENV)/bin/pytest -m "sequential" -x -q || [ $$? -eq 5 ]
	$(VENV)/bin/pytest -m "not central and not sequential" -x -q || [ $$? -eq 5 ]

clean:
	rm -rf $(BUILD)
