Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread, with KLU as the
solver. The ring's edges and the 100 ps largest step hold the time step to about 63 ps on
average for the whole of each run (1.5 us of the lock at tt took 23,927 steps), and every
device of the macro is evaluated at every step, so a run's time follows its simulated time
and the number of devices, and grows when more runs than cores share the machine.

Budget
------

The table compares the run of `.ci/run` on a clean clone of commit 885e0cd on 2026-12-23, on
the rebuilt pumps, with the budget of CI and with the run of commit c179ea1 before the rebuild.
Both ran on the eight cores of this machine with an empty home folder. The run of commit
885e0cd had the machine to itself.

.. list-table:: Budget of CI against the runs of commits 885e0cd and c179ea1
   :header-rows: 1

   * - Item
     - Budget
     - Run of commit 885e0cd
     - Run of commit c179ea1
   * - whole of `.ci/run` on two cores
     - 75 min
     - not run, about 119 min of ngspice alone
     - not run
   * - whole of `.ci/run` on eight cores
     - 30 min
     - 39.1 min
     - 49.7 min
   * - ngspice minutes of every bench and fault
     - 120 min
     - 237.1 min
     - 326.0 min
   * - longest whole-circuit run
     - 15 min
     - 15.3 min (hold at ff_hot)
     - 27.5 min (lock at ff_hot)
   * - time-out over run, every bench
     - at least 4
     - 4.8 at the least (pump_neg at tt)
     - 5.5 at the least (lock at ff_hot)

The whole-circuit runs of commit 885e0cd took 37.5 minutes for the three locks, 34.5 for the
three holds, 32.2 for the three recovers and 21.1 for the agreement bench, 125.3 minutes in
all, with the lock at ff_hot at 13.9 minutes. The negative pump's bench took 48.2 minutes at
its three corners and five crossings, most of it in the 13.8 us restart run that the review
asked for at every corner and crossing, and the model bench 23.2 minutes.

The budget is not met, and signoff/pending keeps it as lock_run_time. On two cores the 237
ngspice minutes alone come to about 119 minutes, past the 75-minute budget and CI's two-hour
limit, so the run held to two cores was not made: it would not have finished within this
session. The rebuild cut the ngspice minutes by 27% and the longest whole-circuit run by 44%.

Where the time goes
-------------------

Pieces of 1.5 us of the lock deck at tt, run on 2026-12-23 before the rebuild of the pumps,
took 155 s with the whole macro and 52 s with the pumps and the pump clock left out. Both made
about 23,900 time steps, so the cost follows the devices that are evaluated at each step, and
the pumps and the pump clock took two thirds of it although they switch only inside a gate.
Their kit cells (the delay cells, clock gates, flip-flops and gates that ordered the switches
and divided the clock) held 232 of their 323 MOSFETs. The rebuild replaced every one of them by
hand-written devices.

.. list-table:: MOSFETs of each block before and after the rebuild
   :header-rows: 1

   * - Block
     - Before
     - Of them in kit cells
     - After
     - Of them in kit cells
   * - negative pump
     - 153
     - 124
     - 89
     - 0
   * - pump clock
     - 113
     - 68
     - 64
     - 0
   * - return pump
     - 57
     - 40
     - 37
     - 0
   * - the three together
     - 323
     - 232
     - 190
     - 0

The lock at tt took 21.1 minutes before the rebuild and 11.3 minutes after it, both runs of
`signoff sim` on 2026-12-23 on the same machine of eight cores with up to four other runs
beside them.

Levers
------

A lever stays only where every figure that it moves stays within the move that halving the
reference's largest step makes, and no figure nears its limit. The levers of the first table
were judged by an earlier rule, a move of no more than one count, one tenth of a millivolt or
one tenth of a percent, against the CI run of commit 873bef6, with the figures after from
runs of 2026-12-23 named in each row. The second table holds the levers tried on the rebuilt
pumps, each beside the halved-step reference, all runs of `signoff sim` on 2026-12-23.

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

.. list-table:: Levers tried on the rebuilt pumps
   :header-rows: 1

   * - Lever
     - Figure
     - Reference, 100 ps
     - Halved step, 50 ps
     - Lever
     - Kept
   * - hold bench at ff_hot: largest step 1 ns, a pacing node that keeps steps under 100 ps
       until 1 us after EN falls, and bypass of quiet devices
     - droop; well at EN fall; run time
     - 7.631 mV; -0.43382 V; 12.8 min
     - 7.571 mV; -0.43360 V; 14.5 min
     - 7.285 mV; -0.42687 V; 15.7 min
     - no
   * - pump_neg bench at tt: the restart run's step may grow to 1 ns while the pump is parked
       and the clock stopped
     - restart junction; first pulse; settled pulse
     - 96.35 mV; 11.91 ns; 8.50 ns
     - 100.41 mV; 11.88 ns; 8.50 ns
     - 137.89 mV; 15.57 ns; 10.57 ns
     - no
   * - lock deck at tt, 1.5 us piece: largest step 200 ps
     - time steps; run time
     - 23,927; 158 s
     - 32,969; 167 s
     - 22,785; 161 s
     - no

Halving the step moved the hold droop at ff_hot by 0.06 mV, far less than the 0.6 mV that the
review found on the pumps before the rebuild, so the droop of the rebuilt pumps is good to
about a tenth of a millivolt. The levers left are fewer devices still in the negative pump, the
largest block at 89 MOSFETs, and fewer whole-circuit runs started at once.

Runs of the sign-off
--------------------

.. include:: run_times_table.rst
