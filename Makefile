# IMPROX: capacitive proximity readout front end on IHP SG13G2.
#   make sim     the whole circuit at typical from power-down release (bench whole)
#   make test    what CI runs: pytest, then signoff on every configuration, then the pending list
#   (both first install the Python packages the project imports and build the sequencer)
#   make plots   redraw docs/img from the last signoff run
#   make layout  draw csa1_core: build/layout/csa1_core.gds and docs/img/csa1_core_layout.png
#   make budget  regenerate docs/error-budget.md (RUN=build/signoff/improx/spec adds the figures of that run)
#   make crossings  the block benches and whole at the supply, temperature and passive crossings
#                beyond the CI corners, outside CI; writes docs/crossings.md (~12 minutes, 3 runs at once)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RUN ?=

.PHONY: all deps rtl sim test pytest signoff pending budget plots layout crossings clean

all: rtl

include rtl/rtl.mk

# Python packages that the project imports (pip only where one is missing)
PYPKGS := numpy scipy pytest matplotlib
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $(PYPKGS)

sim: deps rtl layout
	$(SIGNOFF) sim signoff/improx.toml whole --corner tt

pytest: deps
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each into its own log; the logs are printed in turn
# and the target fails if any run failed
signoff: deps rtl layout
	@mkdir -p build; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  rm -f build/signoff-$$n.rc; \
	  ( $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc ) & \
	done; wait; rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	  r=$$(cat build/signoff-$$n.rc 2>/dev/null || echo 1); [ "$$r" = 0 ] || rc=1; \
	done; exit $$rc

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: deps pytest signoff pending

plots:
	$(PYTHON) -m improx.plots

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	  -rd png=docs/img/csa1_core_layout.png -r layout/csa1_core.py

budget:
	$(PYTHON) -m improx.budget $(if $(RUN),--run $(RUN))

crossings: rtl layout
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
