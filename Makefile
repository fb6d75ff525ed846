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
# make test: the results its stages share (tests/session_cache.py)
export ERAS_TEST_SHARED := $(abspath $(BUILD))/test-shared
JOBS ?= $(shell nproc)

.PHONY: all setup cells signoff views char steps resim energy block test test-central test-sequential test-more clean

all: setup cells signoff char views resim energy block

setup: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	$(VENV)/bin/pip install -q -e .
	touch $@

cells: setup
	$(ERAS) build all eras_array_inv eras_array_rows eras_array_fa4 eras_blk --out $(BUILD)/gds

# `eras lvs all` is every cell with devices: the kit's LVS drops a circuit without one, so a fill
# slice gets its stated DC test instead (tests/test_26_fill_dc.py).
signoff: cells
	$(ERAS) drc all eras_array_inv eras_array_rows eras_array_fa4 eras_blk --run-dir $(BUILD)/drc --jobs $(JOBS)
	$(ERAS) lvs all eras_array_inv eras_array_rows eras_array_fa4 eras_blk --run-dir $(BUILD)/lvs --jobs $(JOBS)

char: setup
	$(ERAS) char all --jobs $(JOBS) --run-dir $(BUILD)/char

# The characteriser's time-step rule against a fine-step reference on a set of table points at every
# corner (eras/char/steps.py; fails when a figure is past the regeneration gate).  Not part of `all`.
steps: setup
	$(VENV)/bin/python -m eras.char.steps --run-dir $(BUILD)/steps --jobs $(JOBS)

views: setup
	$(ERAS) views all
	$(VENV)/bin/python -m eras.macro

# The independent bench (bench/resim.py, no eras code) over every table point of every cell and of the
# macro's arc views at every corner, with the Liberty read back against the spec, on netlists built
# and extracted from source now; the bench finds each cell's extracted netlist by the path `eras pex` prints.
resim: setup
	@set -eo pipefail; nets=""; \
	for n in $$($(VENV)/bin/python -c 'from eras import cells; print(*cells.CELLS)'); do \
	  nets="$$nets --netlist $$n=$$($(ERAS) pex $$n --run-dir $(BUILD)/resim/pex | tail -n 1)"; done; \
	$(VENV)/bin/python bench/resim.py $$nets --lib lib --spec spec/signoff.yaml --points all \
	  --run-dir $(BUILD)/resim/cells --jobs $(JOBS) --rows $(BUILD)/resim/cells.jsonl
	@set -eo pipefail; m=$$($(ERAS) pex eras_blk --run-dir $(BUILD)/resim/pex | tail -n 1); \
	$(VENV)/bin/python bench/resim.py --macro eras_blk=$$m --lib macros/eras_blk --spec spec/signoff.yaml \
	  --points all --run-dir $(BUILD)/resim/macro --jobs $(JOBS) --rows $(BUILD)/resim/eras_blk.jsonl

# The adder's energy per addition against supply beside the kit composite, and its functional floors
# (cells/eras_fa28_1/energy.json and energy.svg; the datasheet shows them), then the independent
# bench's check of every figure of that report.
energy: setup
	$(VENV)/bin/python -m eras.char.ripple --run-dir $(BUILD)/ripple --jobs $(JOBS)
	@set -eo pipefail; nets=$$($(VENV)/bin/python -m eras.char.ripple --run-dir $(BUILD)/ripple_bench/pex --netlists); \
	$(VENV)/bin/python bench/ripple.py --report cells/eras_fa28_1/energy.json --spec spec/signoff.yaml \
	  $$nets --run-dir $(BUILD)/ripple_bench/runs --jobs $(JOBS)

block: setup
	$(ERAS) block --run-dir $(BUILD)/block --jobs $(JOBS)

# Tests in the order the spec asks (spec/items.yaml gives each cell its stage): central cells and
# the routed blocks, then sequential cells with their Liberty arcs, then the rest; a stage runs
# only after the ones before it passed.  One pytest-xdist worker a core: a test that uses a fixture
# of its own file's module or session scope runs on one worker with the others of that file;
# results read by several files are computed once a `make test` (across its stages) and shared; the
# tests that start the long computations go first (tests/conftest.py, tests/session_cache.py); the
# workers' pools together start no more ngspice processes than there are cores.
PYTEST_ARGS := -q -rs --durations=15 -n $(JOBS) --dist loadgroup --no-loadscope-reorder
# A stage whose collection fails, fails; a stage with no test passes only while every cell item of
# that stage waits on a row of unmet.yaml (tests/stage.py).
STAGE := $(VENV)/bin/python tests/stage.py
test: setup
	@rm -rf $(BUILD)/test-shared; mkdir -p $(BUILD)/test-shared
	$(STAGE) "stage 1 (central cells and the routed blocks)" central -- $(PYTEST_ARGS)
	$(STAGE) "stage 2 (sequential cells with their Liberty arcs)" sequential -- $(PYTEST_ARGS)
	$(STAGE) "stage 3 (further cells)" further -- $(PYTEST_ARGS)

clean:
	rm -rf $(BUILD)
