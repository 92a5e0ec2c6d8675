Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread, with KLU as the
solver. The table gives the wall time of each such run, from its netlist to the end of its
log, in the run of `.ci/run` on a clean clone of commit 873bef6 on 2026-12-23, with the drawn
ring's extracted netlist. Up to ten runs shared the eight cores, and for the first 7 minutes a
model run on the schematic ring (three ngspice processes) ran beside CI on the same machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - tt
     - ss_cold
     - ff_hot
   * - lock
     - 11.1 us
     - 22.4 min
     - 19.8 min
     - 23.6 min
   * - hold, at 85 C
     - to LOCK, then 1.8 us and 10 us of hold
     - 16.3 min
     - 13.5 min
     - 19.7 min
   * - recover
     - 8.1 us
     - 14.2 min
     - 12.6 min
     - 15.8 min
   * - agreement, block runs, model and lock
     - 11.1 us and the block runs
     - 22.5 min
     -
     -

The model bench took 3.6 to 4.4 minutes at each corner, the negative pump's block bench 5.1 to
5.3 minutes, the controller's flow 5.2 minutes and the controller bench a few seconds. The
whole circuit with K = 0 at ff_hot for 20 us (make zero-k) took 35.4 minutes on 2026-12-23,
beside other runs.

.. list-table:: Sign-off of each configuration in the same run
   :header-rows: 1

   * - Configuration
     - Time
   * - signoff/crossings.toml
     - 334 s of benches
   * - signoff/junwell.toml
     - 2293 s of benches and 124 s of planted faults
   * - signoff/ring.toml
     - about 20 s, DRC, LVS, extraction, the ring's row and its fault
   * - whole of `.ci/run`
     - 2790 s (47 minutes)

The target is 15 minutes for one whole-circuit run at ff_hot and 30 minutes for the whole of
CI on eight cores. The lock bench misses the first by 8.6 minutes at ff_hot in this run, and
the hold bench by 4.7 minutes. CI misses the second by 17 minutes. The ten whole-circuit runs
(lock, hold and recover at three corners and the agreement bench's lock) take most of it, and
they can't all run side by side on eight cores. The agreement bench added about 13 minutes
against the last run without it (2069 s for commit f69b283), and the crossings took 334 s
against 142 s then, while the schematic model run shared the machine. The ring's edges at 130
to 200 MHz hold the time step near 10 ps for the whole of each run.
