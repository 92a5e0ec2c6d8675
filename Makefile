# junwell build and checks

PYTHON ?= python3
CONFIG := signoff/junwell.toml

.PHONY: all cosim layout layout-plot lock-plot model-plots plots results-table zero-k test crossings clean

all: cosim layout

# Build the controller for d_cosim
cosim: build/cosim/junwell_cosim.vvp

build/cosim/junwell_cosim.vvp: bench/junwell_cosim.sv rtl/junwell_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ bench/junwell_cosim.sv rtl/junwell_ctrl.sv

# Draw the replica ring
PYTHON_EXE ?= python3
layout: build/layout/ring.gds

build/layout/ring.gds: layout/ring.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ring.py $@

# Plot the ring layout
layout-plot: build/layout/ring.gds
	$(PYTHON_EXE) layout/plot_ring.py build/layout/ring.gds doc/ring_layout.png

# Run the lock at typical and draw it
# signoff sim exits non-zero when a row of the bench misses, and the plot is still wanted.
# The plot script fails on its own when the run left no waveform.
lock-plot: cosim layout
	signoff sim $(CONFIG) lock --corner tt || echo "lock-plot: a row of the lock bench missed or the run failed, drawing what it left"
	$(PYTHON) doc/plot_lock.py build/signoff/junwell.sim.lock/spec/lock/tt doc/lock_tt.png

# Run the model at every corner and draw the ring rate and the lock error
# The schematic run goes first and is kept aside, because each run empties the bench's folder.
MODEL_RUN := build/signoff/junwell.sim.model/spec/model

model-plots: cosim layout
	signoff sim $(CONFIG) model --schematic || echo "model-plots: a row of the model missed on the schematic ring, drawing what it left"
	rm -rf build/plots/model_schematic
	mkdir -p build/plots
	cp -r $(MODEL_RUN) build/plots/model_schematic
	signoff sim $(CONFIG) model || echo "model-plots: a row of the model missed on the extracted ring, drawing what it left"
	$(PYTHON) doc/plot_rate.py $(MODEL_RUN) build/plots/model_schematic doc/ring_rate.png
	$(PYTHON) doc/plot_model.py $(MODEL_RUN) doc/model_error.png

# Draw every plot of the datasheet
plots: layout-plot lock-plot model-plots

# Write the datasheet's results table from the last sign-off run
# RUN names that run in words, for example RUN="the CI run of commit abc1234".
results-table:
	@[ -n "$(RUN)" ] || { echo "results-table: give RUN, the run that made build/signoff"; exit 1; }
	$(PYTHON) doc/results_table.py --run "$(RUN)"

# Run the whole circuit with K = 0 at ff_hot for 20 us, outside CI
zero-k: cosim layout
	signoff sim $(CONFIG) zero_k --corner ff_hot

# Run the tests and the sign-off of every configuration
# Every configuration runs even when one fails, and the target fails if any did.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: cosim layout
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
		echo "test: signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Run the block benches at the crossings, outside CI
crossings: cosim
	$(PYTHON) bench/crossings_table.py --run --jobs 4

clean:
	rm -rf build
