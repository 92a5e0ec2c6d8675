Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread. The table gives
the wall time of each such ngspice run, from its start to the end of its log. The runs were
`signoff sim signoff/junwell.toml BENCH --corner CORNER -j 1` on 2026-12-22, with the design
as committed alongside this file. Up to eight runs shared the eight cores of the machine, so
each had a core of its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - tt
     - ss_cold
     - ff_hot
   * - lock
     - 11.1 us
     - 16.2 min
     - 13.3 min
     - 16.9 min
   * - hold, at 85 C
     - to LOCK, then 1.8 us and 10 us of hold
     - 10.7 min
     - 10.6 min
     - 14.8 min
   * - recover
     - 8.1 us
     - 10.8 min
     - 10.5 min
     - 14.2 min

The target is 15 minutes for one run at ff_hot. The lock bench misses it by 1.9 minutes
(13%), and the hold and recover benches meet it. The ring dominates the cost, because its
edges at 160 to 200 MHz hold the time step near 10 ps for the whole run.

CI runs all benches at all three corners in parallel on eight cores. The nine whole-circuit
runs above add up to 118 minutes of one core, so the longest run, the lock at ff_hot, sets the
wall time of CI near 17 minutes plus the short benches, inside the 30-minute target. The wall
time of the whole CI run is given in the README with the run that made it.
