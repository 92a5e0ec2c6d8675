# junwell build and checks

PYTHON ?= python3
CONFIG := signoff/junwell.toml

.PHONY: all cosim layout layout-plot lock-plot test crossings clean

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
