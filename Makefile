#-------------------------------------------------------------------------------
# Makefile    angmod simulation, tests and sign-off
#-------------------------------------------------------------------------------

CONFIG  := signoff/angmod.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: all sim model test pytest layout png plots signoff pending crossings decimator flow clean

all: test

# Whole modulator at typical, +0.5 FS
sim:
	@mkdir -p build
	@status=0; $(SIGNOFF) sim $(CONFIG) modulator --corner tt --at xin=0.5 > build/sim.log || status=1; \
	cat build/sim.log; exit $$status
	@grep -hE '^(corrected_mean|mean_error|ones|bits|power_uw) = ' \
	  build/signoff/angmod.sim.modulator/spec/modulator/tt*/run.log \
	  build/signoff/angmod.sim.modulator/spec/modulator/tt*/post.log

# Loop model over the amplitude sweep with typical block parameters
MODEL_PARAMS ?= tests/cases/model_typical.params
model:
	env PYTHONPATH=python $(PYTHON) -m angmod.model_bench --params $(MODEL_PARAMS) --out build/model

# Drawn blocks, one script a cell, written to build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS   := $(patsubst layout/%.tcl,%,$(wildcard layout/angmod_*.tcl))
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds build/layout/*.lef
	@status=0; for cell in $(CELLS); do \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl > $$cell.log 2>&1 ); \
	  test -s build/layout/$$cell.gds || { tail -n 20 build/layout/$$cell.log; echo "ERROR no GDS written for $$cell"; status=1; }; \
	done; exit $$status

# Datasheet curves from the last whole run (make test), with matplotlib in an
# environment of its own; RUN names that run on every plot
RUN ?= the last run of make test
plots:
	python3 -m venv build/plotvenv
	build/plotvenv/bin/python -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	env PYTHONPATH=python build/plotvenv/bin/python -m angmod.plots build/signoff/angmod "$(RUN)" doc

# Picture of the layout for the datasheet
png: layout
	$(PYTHON_EXE) layout/plot_layout.py

pytest:
	$(PYTHON) -m pytest -q tests

# Decimator bench and reset test in Icarus
decimator:
	tb/run_decimator.sh

# Decimator through the stock sky130hd flow, written to build/flow
flow:
	flow/run_flow.sh

# Every configuration in signoff/, each whole
# The modulator's configuration holds the long benches, so it runs on every
# core while the others take two more in turn beside it. Each log is printed
# after both lanes end.
CORES      := $(shell nproc)
SIDE_JOBS  := 2
MAIN_JOBS  := $(CORES)
MAIN       := signoff/angmod.toml
SIDE       := $(filter-out $(MAIN),$(CONFIGS))
signoff:
	@mkdir -p build/logs
	@rm -f build/logs/*.log build/logs/*.status
	@( $(SIGNOFF) run $(MAIN) -j $(MAIN_JOBS) > build/logs/angmod.log 2>&1; \
	   echo $$? > build/logs/angmod.status ) & \
	( for config in $(SIDE); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config -j $(SIDE_JOBS) > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status; \
	  done ) & \
	wait
	@status=0; \
	for config in $(MAIN) $(SIDE); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config"; \
	  cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# Short benches at the crossings of the ranges, outside CI
CROSSINGS := ff_low_hot,ss_high_cold,ff_low_cold,ss_lowrc_low_cold,ff_highrc_high_hot
crossings: layout
	@mkdir -p build
	$(SIGNOFF) sim corners/crossings.toml comparator integrator_loop settling clockgen startup model \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings $(JOBS) | tee build/crossings.log

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

# Sign-off runs even when pytest fails, and the pending list is printed either way.
# The layout comes first, because a test reads the top's LEF.
test:
	@mkdir -p build
	@status=0; \
	$(MAKE) --no-print-directory layout || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
