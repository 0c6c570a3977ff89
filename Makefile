# PILAR: `make` builds the library; `make test` runs every check (see README).
SHELL  := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)
LIB    := build/gds/pilar.gds
SIGNOFF = $(MAKE) --no-print-directory -f flows/signoff.mk -j$(JOBS) PY=$(PY) LIB=$(LIB)

.PHONY: all library tools venv gds drc lvs pex sim copycheck seu compare logic kitcmp report mutants test clean \
	lef char lib views block macro macro-gds macro-full unmet release bench-ci record-2core
all: library

tools:
	@$(PYTHON) -m pilar.signoff.tools

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The library: every cell's GDS in build/gds/pilar.gds (each cell a top cell), and the register
# macro's tiled placement (build/macro/); `make macro` runs the macro's checks,
# `make macro-full` adds the parity-tree skew steps and the Liberty (reports/macro.md).
library: tools venv gds macro-gds
macro macro-gds macro-full: gds
gds drc lvs pex sim copycheck seu compare logic kitcmp report lef char lib mutants block macro macro-gds macro-full: tools venv
	@$(SIGNOFF) $@

# Regenerate lib/ (LEF, Liberty at three corners, Verilog, the register macro's LEF from its
# routed GDS) and check it (build/views/*.json).
MACRO_LEF := build/macro/pilar_regs4x8.lef
views: tools venv
	@$(SIGNOFF) views $(MACRO_LEF)
	@for f in build/views/pilar.lef build/views/pilar.v build/views/*.lib $(MACRO_LEF); do \
	  cp $$f lib/$$(basename $$f).tmp && mv lib/$$(basename $$f).tmp lib/$$(basename $$f); done

# Every check, stage by stage with timings, then the assertions (pytest).
test: tools venv
	$(PY) -m pilar.signoff.stages
	$(PY) -m pytest -q tests

# What the last `make test` cost: wall and CPU s per stage, and per cell for gds, lib and seu.
bench-ci: venv
	@$(PY) -m pilar.signoff.stages bench

# Keep the cost of the last .ci/run in CLONE (a clean clone: `taskset -c 0,1 bash .ci/run`
# there) as reports/ci_2core.json: only a passing 2-core run, the proof of the 2-core time
# targets that a run on more cores cannot give.
record-2core: venv
	@$(PY) -m pilar.signoff.stages record $(or $(CLONE),$(error give CLONE=<a clean clone where .ci/run ran on 2 cores>))

# The one list of unmet figures (unmet.toml); a release (tag, lib/ and reports/ under
# build/release/) is refused while it holds a row.
unmet: venv
	@$(PY) -m pilar.signoff.unmet
release: venv
	@$(PY) -m pilar.signoff.unmet release

clean:
	rm -rf build
