# IMPROX: capacitive proximity readout front end on IHP SG13G2.
#   make sim     the whole circuit at typical from power-down release (bench whole)
#   make test    what CI runs: pytest, then signoff on every configuration, then the pending list
#   (both first install the Python packages the project imports and build the sequencer)
#   make plots   redraw docs/img from the last signoff run
#   make layout  draw every leaf under layout/, then the macro improx_core that places them and its LEF:
#                build/layout/NAME.gds, build/layout/improx_core.lef and docs/img/NAME_layout.png
#   make budget  regenerate docs/error-budget.md (RUN=build/signoff/improx/spec adds the figures of that run)
#   make crossings  the block benches and whole at the supply, temperature and passive crossings
#                beyond the CI corners, outside CI; writes docs/crossings.md (~10 minutes, 3 runs at once)
#   make model-long  the model's ten-second noise records and its sweeps at 17, 20 and 23 pF at
#                each corner, from the parameters of the last signoff run (RUN=... its folder),
#                outside CI; writes docs/model-long.md (~8 minutes, 3 runs at once)
#   make vstep   the held output's sensitivity to a VDDA step on Ph3 (and on Ph1), whole circuit,
#                at tt, ss_cold and ff_hot, outside CI (~3 minutes, 3 runs at once); writes
#                docs/vstep.md and the datasheet's vstep table
#   make timing  the sequencer's timing diagrams from the RTL in Icarus (docs/img/timing_*.png)
#   make flow    the sequencer through the stock OpenROAD flow (bench seq_flow, ~1 minute)

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RUN ?=

.PHONY: all deps rtl sim test pytest signoff pending budget plots layout macro crossings model-long \
	vstep timing flow clean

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

# every drawn leaf: layout/NAME.py (layout/prims.py holds their shared drawing primitives),
# then the macro that places them (layout/improx_core.py reads their GDS) and its LEF, which
# Magic writes from the macro's GDS (layout/improx_core_lef.tcl)
DRAWN := $(filter-out prims improx_core,$(basename $(notdir $(wildcard layout/*.py))))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	@for n in $(DRAWN); do echo "layout/$$n.py"; \
	  $(KLAYOUT) -rd png=docs/img/$${n}_layout.png -r layout/$$n.py || exit 1; done
	@$(MAKE) --no-print-directory macro

# the macro alone on the leaves already built (a top-level fault's build runs this)
macro:
	@echo "layout/improx_core.py"
	@$(KLAYOUT) -rd png=docs/img/improx_core_layout.png -r layout/improx_core.py
	@rm -f build/layout/improx_core.lef
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/improx_core_lef.tcl > build/layout/improx_core_lef.log 2>&1 </dev/null
	@test -s build/layout/improx_core.lef || { cat build/layout/improx_core_lef.log; \
	  echo "no LEF written (build/layout/improx_core_lef.log)"; exit 1; }

budget:
	$(PYTHON) -m improx.budget $(if $(RUN),--run $(RUN))

crossings: rtl layout
	$(PYTHON) benches/crossings.py

model-long: rtl
	$(PYTHON) -m improx.model_long $(if $(RUN),--run $(RUN)) $(if $(LABEL),--label "$(LABEL)")

# three runs at once, each into its own folder; any failed run stops the target before the
# record (docs/vstep.md and the datasheet's vstep table) is written
vstep: deps rtl layout
	@mkdir -p build; rm -rf build/vstep; for c in tt ss_cold ff_hot; do \
	  ( $(SIGNOFF) sim signoff/improx.toml vstep --corner $$c -j1 --out build/vstep/$$c \
	    > build/vstep-$$c.log 2>&1; echo $$? > build/vstep-$$c.rc ) & done; wait; rc=0; \
	for c in tt ss_cold ff_hot; do cat build/vstep-$$c.log; \
	  r=$$(cat build/vstep-$$c.rc 2>/dev/null || echo 1); [ "$$r" = 0 ] || rc=1; done; \
	[ $$rc = 0 ] || { echo "vstep: a run failed; no record written"; exit 1; }
	$(PYTHON) -m improx.vstep_record --runs build/vstep --out docs/vstep.md

timing:
	$(PYTHON) -m improx.timing

flow:
	$(SIGNOFF) sim signoff/improx.toml seq_flow --out build/flow/make

clean:
	rm -rf build
