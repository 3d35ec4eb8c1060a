# IMPROX: capacitive proximity readout front end on IHP SG13G2.
#   make sim     the whole circuit at typical from power-down release (bench whole)
#   make test    what CI runs: pytest, then signoff on every configuration, then the pending list
#   make plots   redraw docs/img from the last signoff run
#   make budget  regenerate docs/error-budget.md (RUN=build/signoff/improx/spec adds the figures of that run)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RUN ?=

.PHONY: all rtl sim test pytest signoff pending budget plots clean

all: rtl

include rtl/rtl.mk

sim: rtl
	$(SIGNOFF) sim signoff/improx.toml whole --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: pytest signoff pending

plots:
	$(PYTHON) -m improx.plots

budget:
	$(PYTHON) -m improx.budget $(if $(RUN),--run $(RUN))

clean:
	rm -rf build
