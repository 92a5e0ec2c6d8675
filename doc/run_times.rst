Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread, with KLU as the
solver. The ring's edges hold the time step near 10 ps for the whole of each run, and every
device of the macro is evaluated at every step, so a run's time follows its simulated time
and the number of devices, and grows when more runs than cores share the machine.

Budget
------

The table compares the run of `.ci/run` on a clean clone of commit c179ea1 on 2026-12-23
with the budget of CI. That run shared the eight cores with one whole-circuit run outside CI
(make limit-k50) for its first 31 minutes.

.. list-table:: Budget of CI against the run of commit c179ea1
   :header-rows: 1

   * - Item
     - Budget
     - Run of commit c179ea1
     - Run of commit 873bef6
   * - whole of `.ci/run` on eight cores
     - 30 min
     - 49.7 min
     - 47 min
   * - ngspice minutes of every bench and fault
     - 150 min
     - 326.0 min
     - about 230 min
   * - longest whole-circuit run
     - 15 min
     - 27.5 min (lock at ff_hot)
     - 23.6 min (lock at ff_hot)
   * - time-out over run, every bench
     - at least 4
     - 5.5 at the least (lock at ff_hot)
     - 2.5 (lock at ff_hot)

The whole-circuit runs took 25.7, 22.8 and 27.5 minutes for the lock at tt, ss_cold and
ff_hot, 21.9, 17.8 and 25.9 minutes for the hold, 15.5, 13.6 and 17.1 minutes for the
recover and 24.9 minutes for the agreement bench's lock. CI starts the ten of them together
with the model and pump benches, and in the CI run of commit 9eb4add up to twelve ngspice
runs were seen sharing the eight cores.

The budget is not met, and signoff/pending keeps it as lock_run_time. The machines of this
kind differ. On the machine of this run, the lock at tt with one to four other runs beside it
took 16.9 minutes (make lock-plot on a fresh clone of commit 9eb4add on 2026-12-23), against
25.7 minutes among the runs of CI. Most of the gap to the budget is the number of whole-circuit
runs that CI starts at once on eight cores, and even with few runs beside it the lock misses
the 15 minutes. On two cores the 326 ngspice minutes alone would take about 163 minutes, past
CI's two-hour limit.

Where the time goes
-------------------

Pieces of 0.45 us of the lock deck at tt, run on 2026-12-23 with one block left out at a
time, took 44 s with the whole macro and 14 s with the ring, its buffer and the controller
alone. Without the negative pump a piece took 29 s, without the pump clock 32 to 36 s and
without the return pump 36 to 40 s. The pumps and the pump clock take about two thirds of a
run although they switch only inside a gate. Their kit cells (the delay cells, clock gates,
flip-flops and gates that order the switches) hold 219 of the macro's 458 MOSFETs.

Levers
------

A lever may move a figure of a row by no more than its quantisation, one count, one tenth of
a millivolt or one tenth of a percent. The figures before come from the CI run of commit
873bef6, the figures after from runs of 2026-12-23 named in each row.

.. list-table:: Levers tried
   :header-rows: 1

   * - Lever
     - Time saved
     - Figures moved
     - Kept
   * - lock bench stops at 9.6 in place of 11.1 us, after the second window that ends 8 us
       after EN
     - 14% of each lock run and of the agreement bench's lock
     - agreement count error 0.714 to 0.502 counts (CI run of commit c179ea1); the lock
       figures are unchanged to their last digit
     - yes
   * - time-outs of the whole-circuit benches 60 to 150 minutes
     - none, a slower machine measures instead of timing out
     - none
     - yes
   * - ngspice bypasses devices whose terminals did not move
     - about 30%
     - hold droop at ff_hot 5.292 to 5.424 mV, junction peak of the recover bench at ff_hot
       162.3 to 169.2 mV, of the lock bench at ff_hot 158.1 to 161.9 mV, highest VBB of the
       recover bench at ss_cold -304.9 to -303.0 mV (runs of 2026-12-23)
     - no
   * - truncation tolerance 7
     - not measured
     - ring rate at tt 160.19 to 159.18 MHz, PCODE 129 to 128 (run of 2026-12-23)
     - no
   * - hold bench lets its step grow to 1 ns once the ring stops
     - the 10 us of hold in about a third of its time
     - hold droop at tt 5.129 to 5.256 mV (CI run of commit 9eb4add)
     - no
   * - recover bench stops at 7.8 in place of 8.1 us
     - 4% of each recover run
     - highest VBB at tt -315.1 to -315.3 mV (CI run of commit 9eb4add)
     - no

A bypass that moves the junction peaks is not numerical noise. Two recover runs at ss_cold
without bypass, with a largest step of 100 and of 99 ps, gave junction peaks of 199.88 and
199.86 mV. The highest VBB of the same two runs differed by 2.4 mV, so that figure is only
as good as its time step, and the recover bench keeps its stop time.

The levers left are fewer devices in the pumps' ordering logic, the planned rework of the
negative pump, and fewer whole-circuit runs started at once.

Runs of the sign-off
--------------------

.. include:: run_times_table.rst
