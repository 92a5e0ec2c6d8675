# junwell build and checks

CONFIG := signoff/junwell.toml

# Run the layout scripts in a Python that imports klayout.db
PYTHON_EXE ?= python3

.PHONY: all venv check-sim check-test cosim layout layout-plot lock-plot model-plots plots \
	results-table zero-k limit-k50 hold-phase test crossings crossings-lock clean

all: cosim layout

# Make the project's venv from requirements.txt
# The copy of requirements.txt inside the venv marks a finished install, so an install that
# stops halfway is made again, and so is the venv when requirements.txt changes.
SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
VENV := build/venv
VENV_READY := $(VENV)/requirements.txt
PYTHON := $(VENV)/bin/python

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@echo "venv: making $(VENV) from requirements.txt"
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	cp requirements.txt $@

# Run signoff with the venv first on PATH
# The benches start their scripts as python3, which then is the venv's.
VENV_PATH := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
SIGNOFF := $(VENV_PATH) signoff

# Check what a run needs before it starts
# A missing tool then fails in seconds, not after the venv's install or a long run. The files
# stay in single quotes so that the message names the variable that points at them.
TOOLS_check-sim := signoff ngspice iverilog vvp magic netgen klayout
FILES_check-sim := '$$PDK_ROOT/sky130A'
TOOLS_check-test := $(TOOLS_check-sim) openroad yosys
FILES_check-test := $(FILES_check-sim) '$$FLOW_HOME/Makefile'

check-sim check-test:
	@echo "$@: looking for the tools, the kit and the Pythons"
	@missing=0; \
	for tool in $(TOOLS_$@); do \
		command -v $$tool > /dev/null || { echo "$@: $$tool is not on PATH"; missing=1; }; \
	done; \
	for file in $(FILES_$@); do \
		eval "path=$$file"; \
		[ -e "$$path" ] || { echo "$@: $$file is missing, as $$path"; missing=1; }; \
	done; \
	"$(PYTHON_EXE)" -c "import klayout.db" > /dev/null 2>&1 || \
		{ echo "$@: $(PYTHON_EXE) can't import klayout.db, so set PYTHON_EXE to a Python that can"; missing=1; }; \
	$(SYSTEM_PYTHON) -c "import ensurepip, venv" > /dev/null 2>&1 || \
		{ echo "$@: $(SYSTEM_PYTHON) can't make a venv, so install the Debian package python3-venv"; missing=1; }; \
	[ $$missing -eq 0 ] || { echo "$@: stopped before the run"; exit 1; }; \
	echo "$@: found all"

# Build the controller for d_cosim
cosim: build/cosim/junwell_cosim.vvp

build/cosim/junwell_cosim.vvp: bench/junwell_cosim.sv rtl/junwell_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ bench/junwell_cosim.sv rtl/junwell_ctrl.sv

# Draw the replica ring and check its implants
# signoff's decks pass a tap whose implant stops flush with its end, so layout/check_implants.py
# checks the kit's implant enclosure rules nsd.5a and psd.5a.
layout: build/layout/ring.gds build/layout/ring.implants

build/layout/ring.gds: layout/ring.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ring.py $@

build/layout/ring.implants: build/layout/ring.gds layout/check_implants.py
	$(PYTHON_EXE) layout/check_implants.py build/layout/ring.gds
	touch $@

# Plot the ring layout
layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot_ring.py build/layout/ring.gds doc/ring_layout.png

# Run the lock at typical and draw it
# signoff sim exits non-zero when a row of the bench misses, and the plot is still wanted.
# The plot script fails on its own when the run left no waveform.
lock-plot: check-sim cosim layout $(VENV_READY)
	$(SIGNOFF) sim $(CONFIG) lock --corner tt || echo "lock-plot: a row of the lock bench missed or the run failed, drawing what it left"
	$(PYTHON) doc/plot_lock.py build/signoff/junwell.sim.lock/spec/lock/tt doc/lock_tt.png

# Run the model at every corner and draw the ring rate and the lock error
# The schematic run goes first and is kept aside, because each run empties the bench's folder.
MODEL_RUN := build/signoff/junwell.sim.model/spec/model

model-plots: check-sim cosim layout $(VENV_READY)
	$(SIGNOFF) sim $(CONFIG) model --schematic || echo "model-plots: a row of the model missed on the schematic ring, drawing what it left"
	rm -rf build/plots/model_schematic
	mkdir -p build/plots
	cp -r $(MODEL_RUN) build/plots/model_schematic
	$(SIGNOFF) sim $(CONFIG) model || echo "model-plots: a row of the model missed on the extracted ring, drawing what it left"
	$(PYTHON) doc/plot_rate.py $(MODEL_RUN) build/plots/model_schematic doc/ring_rate.png
	$(PYTHON) doc/plot_model.py $(MODEL_RUN) doc/model_error.png

# Draw every plot of the datasheet
plots: layout-plot lock-plot model-plots

# Write the datasheet's results table from the last sign-off run
# RUN names that run in words, for example RUN="the CI run of commit abc1234".
results-table: $(VENV_READY)
	@[ -n "$(RUN)" ] || { echo "results-table: give RUN, the run that made build/signoff"; exit 1; }
	$(PYTHON) doc/results_table.py --run "$(RUN)"

# Run the whole circuit with K = 0 at ff_hot for 20 us, outside CI
zero-k: check-sim cosim layout $(VENV_READY)
	$(SIGNOFF) sim $(CONFIG) zero_k --corner ff_hot

# Run the whole circuit with K = 50 at tt, where LIMIT must rise, outside CI
limit-k50: check-sim cosim layout $(VENV_READY)
	$(SIGNOFF) sim $(CONFIG) limit_k50 --corner tt

# Run the pumps alone from -0.45 V, stop them at six phases and hold for 10 us at 85 C, outside CI
hold-phase: check-sim $(VENV_READY)
	$(SIGNOFF) sim $(CONFIG) hold_phase --corner tt --at temp=85
	$(SIGNOFF) sim $(CONFIG) hold_phase --corner ff_hot

# Run the tests and the sign-off of every configuration
# Every configuration runs even when one fails, and the target fails if any did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: check-test cosim layout $(VENV_READY)
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Run the block benches at the crossings, outside CI
# The ring's benches simulate its extracted layout, so the layout is built first.
crossings: check-sim cosim layout $(VENV_READY)
	$(VENV_PATH) $(PYTHON) bench/crossings_table.py --run --jobs 4

# Lock the whole circuit at the two crossings where the pump clock leaves its band, outside CI
# Each run empties the bench's folder, so the first run's log is kept aside before the second.
CROSSINGS_LOCK_RUN := build/signoff/crossings.sim.lock/spec/lock

crossings-lock: check-sim cosim layout $(VENV_READY)
	$(SIGNOFF) sim signoff/crossings.toml lock --corner ss_cold_rc_low || echo "crossings-lock: a row of the lock missed or the run failed at ss_cold_rc_low"
	rm -rf build/crossings_lock
	mkdir -p build/crossings_lock
	cp -r $(CROSSINGS_LOCK_RUN) build/crossings_lock/ss_cold_rc_low
	$(SIGNOFF) sim signoff/crossings.toml lock --corner ff_hot_rc_high_low_supply || echo "crossings-lock: a row of the lock missed or the run failed at ff_hot_rc_high_low_supply"
	cp -r $(CROSSINGS_LOCK_RUN) build/crossings_lock/ff_hot_rc_high_low_supply

clean:
	rm -rf build
