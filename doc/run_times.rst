Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread. The table gives
the wall time of each such ngspice run, from its start to the end of its log, in the run of
.ci/run on a clean clone of 2026-12-22. That run took 23 minutes in all, of which the sign-off
of the specification rows took 1374 s, on eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - tt
     - ss_cold
     - ff_hot
   * - lock
     - 11.1 us
     - 15.5 min
     - 12.7 min
     - 17.1 min
   * - hold, at 85 C
     - to LOCK, then 1.8 us and 10 us of hold
     - 11.5 min
     - 10.2 min
     - 13.8 min
   * - recover
     - 8.1 us
     - 11.9 min
     - 9.9 min
     - 11.8 min

The target is 15 minutes for one run at ff_hot and 30 minutes for the whole of CI. The lock
bench misses the first by 2.1 minutes (14%), and the hold and recover benches meet it. CI
meets the second. The ring dominates the cost, because its edges at 125 to 200 MHz hold the
time step near 10 ps for the whole run.

A second run of .ci/run on a clean clone the same day, of the commit that added this file,
took 29 minutes, with the sign-off of the specification rows at 1733 s. Its lock runs took
17.3, 13.3 and 21.0 minutes at tt, ss_cold and ff_hot, its hold runs 12.8, 9.9 and 15.8
minutes, and its recover runs 14.3, 10.3 and 18.2 minutes. Run times on this machine vary by
about 20% from one run to the next, so CI sits close to its 30-minute target.

Single runs of `signoff sim signoff/junwell.toml BENCH --corner CORNER -j 1` on the same day,
with up to eight runs sharing the machine, took 16.2, 13.3 and 16.9 minutes for the lock at
tt, ss_cold and ff_hot.
