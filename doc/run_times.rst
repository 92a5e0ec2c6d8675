Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread, with KLU as the
solver. The table gives the wall time of each such run, from its netlist to the end of its
log, in the run of `.ci/run` on a clean clone of commit 009b1e9 on 2026-12-22, with the drawn
ring's extracted netlist. Up to eight runs shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - tt
     - ss_cold
     - ff_hot
   * - lock
     - 11.1 us
     - 19.0 min
     - 16.6 min
     - 20.0 min
   * - hold, at 85 C
     - to LOCK, then 1.8 us and 10 us of hold
     - 13.9 min
     - 12.0 min
     - 16.4 min
   * - recover
     - 8.1 us
     - 13.4 min
     - 11.8 min
     - 14.8 min

The negative pump's block bench took 4.8 to 4.9 minutes at each corner, and the tuning bench
about half a minute.

.. list-table:: Sign-off of each configuration in the same run
   :header-rows: 1

   * - Configuration
     - Time
   * - signoff/crossings.toml
     - 142 s of benches
   * - signoff/junwell.toml
     - 1788 s of benches and 66 s of planted faults
   * - signoff/ring.toml
     - under 30 s, DRC, LVS, extraction, the ring's row and its fault
   * - whole of `.ci/run`
     - 2025 s (34 minutes)

The target is 15 minutes for one whole-circuit run at ff_hot and 30 minutes for the whole of
CI on eight cores. The lock bench misses the first by 5.0 minutes at ff_hot and by 4.0 minutes
at tt, and the hold bench by 1.4 minutes at ff_hot. CI misses the second by about 4 minutes
(13%). The nine whole-circuit runs take most of it. They can't all run side by side on eight
cores, so the sign-off of signoff/junwell.toml lasts longer than its slowest lock run. The crossings add 2.4
minutes before it. The ring's edges at 130 to 200 MHz hold the time step near 10 ps for the
whole of each run, and the extracted ring adds about 20% to the lock runs against the
schematic ring of the first landing (15.5, 12.7 and 17.1 minutes).

`make lock-plot` on a clean clone of the same commit, alone beside CI, took 18.8 minutes.
