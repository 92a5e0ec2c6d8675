# junwell build and checks

PYTHON ?= python3
CONFIG := signoff/junwell.toml

.PHONY: all cosim lock-plot test signoff clean

all: cosim

# Build the controller for d_cosim
cosim: build/cosim/junwell_cosim.vvp

build/cosim/junwell_cosim.vvp: bench/junwell_cosim.sv rtl/junwell_ctrl.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ bench/junwell_cosim.sv rtl/junwell_ctrl.sv

# Run the lock at typical and draw it
lock-plot: cosim
	signoff sim $(CONFIG) lock --corner tt
	$(PYTHON) doc/plot_lock.py build/signoff/junwell.sim.lock/spec/lock/tt doc/lock_tt.png

# Run the tests and the sign-off
test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
