Run times
=========

A whole-circuit bench runs the ring, both pumps, the pump clock, the buffers of the controller
outputs and the controller in d_cosim in one ngspice process on one thread. The ring's edges
hold the time step to about 45 ps on average over the accepted and rejected time points (1.5
us of the lock at tt took 33,132 time points and 128,818 Newton iterations on 2026-12-24), and
every device of the macro is evaluated at every iteration, so a run's time follows its
simulated time and the number of devices, and grows when more runs than cores share the
machine. Device evaluation took 70% of that piece, and the solver 19%.

Budget
------

The table compares the run of `.ci/run` on a clean clone of commit 2941465 on 2026-12-24, held
to two cores by `taskset -c 0,1` with an empty home folder, with the budget of CI and with the
two-core run of commit 4eb91cc earlier that day, whose changes the history holds as commit
4585a63. During the later run, the crossings and hold-phase runs of 2026-12-24 and a few
scratch decks ran on other cores, held off cores 0 and 1 by taskset.

.. list-table:: Budget of CI against the two-core runs of commits 2941465 and 4eb91cc
   :header-rows: 1

   * - Item
     - Budget
     - Run of commit 2941465
     - Run of commit 4eb91cc
   * - whole of `.ci/run`
     - 75 min on two cores
     - 98.1 min
     - 101.2 min
   * - ngspice minutes of every bench and fault
     - 120 min
     - 182.2 min
     - 185.5 min
   * - longest whole-circuit run
     - 15 min
     - 14.6 min (hold at ff_hot)
     - 12.0 min (lock at ff_hot)
   * - time-out over run, every bench
     - at least 4
     - 7.6 at the least (pump_neg at tt)
     - 5.9 at the least (ctrl_flow)

The run of commit 2941465 spent 18.1 minutes on signoff/crossings.toml, 79.3 minutes on
signoff/junwell.toml, of them 4.6 on its planted faults, 0.6 minutes on signoff/ring.toml, and
the rest installing, building and running the unit tests. Its whole-circuit runs took 31.1
ngspice minutes for the three locks, 26.4 for the three recovers, 31.2 for the three holds
and 15.2 for the agreement bench, whose lock and block runs overlap. The negative pump's bench
took 30.6 minutes at its three corners and five crossings, and the model bench 9.6 minutes.

The hold bench no longer bypasses quiet devices, the lever that the run of commit 4eb91cc
still used, so its three runs took 8.2 ngspice minutes more and the one at ff_hot came within
0.4 minutes of its 15-minute bound. The lock and recover runs took a little less, and the
pumps gained 19 MOSFETs (table below).

The budget is not met, and signoff/pending keeps it as lock_run_time. That run landed within
CI's two-hour limit. The run of `.ci/run` on a clean clone of commit 0055885 on 2026-12-26,
held to two cores in the same way, took 175.0 minutes and 324.4 ngspice minutes, past that
limit. Its whole-circuit runs and the negative pump's bench each took 1.6 to 2.1 times their
minutes in the run of commit 2941465, and the cause is not traced yet. The levers of 2026-12-24 are in the
third table below. What is left is mostly the 89 minutes of the lock, recover and hold runs,
whose cost follows the devices evaluated at each step.

Where the time goes
-------------------

Pieces of 1.5 us of the lock deck at tt, run on 2026-12-23 before the rebuild of the pumps,
took 155 s with the whole macro and 52 s with the pumps and the pump clock left out. Both made
about 23,900 time steps, so the cost follows the devices that are evaluated at each step, and
the pumps and the pump clock took two thirds of it although they switch only inside a gate.
Their kit cells (the delay cells, clock gates, flip-flops and gates that ordered the switches
and divided the clock) held 232 of their 323 MOSFETs. The rebuild replaced every one of them by
hand-written devices.

The same piece on the rebuilt pumps took 81.4 s on 2026-12-24, and 35.6 s with the pumps and
the pump clock left out, so they still take 56% of a whole-circuit run with 190 of its 338
MOSFETs. The others are the extracted ring's 102, of which 24 are the layout's dummy devices,
the 42 of the seven kit buffers of the controller outputs and the ring buffer's 4. Since that
piece the negative pump gained an arm reset and a fourth park switch, and the return pump a
latched enable in place of its RC filter, so the table counts 209. Since then the negative
pump has grown to 103 MOSFETs with its driven logic nodes and restore-gate ties, and the
return pump to 87 with the ties on its coupled gates and the gates of its clock, 254 for the
three blocks.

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
     - 91
     - 0
   * - pump clock
     - 113
     - 68
     - 64
     - 0
   * - return pump
     - 57
     - 40
     - 54
     - 0
   * - the three together
     - 323
     - 232
     - 209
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

In those runs halving the step moved the hold droop at ff_hot by 0.06 mV. A rerun on
2026-12-24 (third table) moved it by 0.48 mV, because the halved step locked at another count
inside the dead band, so the droop as the bench takes it is good to about half a millivolt, as
the review found before the rebuild.

The third table holds the levers of 2026-12-24, each beside its reference and a run with the
largest step halved, all single runs of decks written by `signoff sim` for commit 381becb. A
restart run of its own gives the whole bench's figure at tt but not at ff_hot (121.1 against
128.9 mV), since the runs before it change the state that it starts from, so the ff_hot column
comes from the whole bench.

.. list-table:: Levers of 2026-12-24
   :header-rows: 1

   * - Lever
     - Figure
     - Reference, 100 ps
     - Halved step, 50 ps
     - Lever
     - Kept
   * - pump_neg restart run: largest step 2 ns and a 3.3 GHz sine on an isolated node until
       1 us and again from 13.3 us, at tt
     - restart junction; first pulse; settled pulse; run time
     - 100.61 mV; 11.88 ns; 8.49 ns; 126 s
     - 99.15 mV; 11.84 ns; 8.47 ns; 244 s
     - 99.69 mV; 11.84 ns; 8.46 ns; 66 s
     - yes
   * - the same, whole pump bench at ff_hot
     - restart junction; first pulse; settled pulse
     - 128.89 mV; 11.39 ns; 8.81 ns (CI run of commit 381becb)
     - 125.82 mV; 11.33 ns; 8.73 ns
     - 126.55 mV; 11.36 ns; 8.78 ns
     - yes
   * - the same step with no sine, trapezoidal; with gear integration; a 300 ps step
     - restart junction; settled pulse at tt
     - 100.61 mV; 8.49 ns
     - 99.15 mV; 8.47 ns
     - 244.3 mV, 13.72 ns; 96.68 mV, 8.87 ns; 100.15 mV, 8.82 ns
     - no
   * - hold bench bypasses devices whose terminals did not move, at ff_hot and 85 C
     - droop; well at EN fall; run time
     - 7.614 mV; -0.4331 V; 589 s
     - 8.097 mV; -0.5020 V; 658 s
     - 8.018 mV; -0.4297 V; 432 s
     - yes, then no
   * - the same at ss_cold and 85 C
     - droop; well at EN fall
     - 5.076 mV; -0.3904 V (CI run of commit 381becb)
     - 5.136 mV; -0.3904 V
     - 6.139 mV; -0.3903 V (CI run of commit 4eb91cc)
     - no
   * - hold bench: largest step 2 ns and a sine of 2.5 or 1 GHz until 1 us after EN falls
     - run time to the LOCK rise
     - 288 s
     - 247 s
     - 584 s; 355 s
     - no
   * - hold bench: largest step 250 ps
     - Newton iterations to the LOCK rise
     - 440,815
     - 405,791
     - 563,666
     - no
   * - start-up bench: largest step 50 ps in place of 20 ps, at tt (halved step 10 ps)
     - ring period; ring start; pump clock start
     - 6.2221 ns; 12.567 ns; 78.809 ns (20 ps)
     - 6.2204 ns; 12.563 ns; 78.806 ns (10 ps)
     - 6.2331 ns; 12.590 ns; 78.815 ns
     - no
   * - start-up bench bypasses quiet devices, at tt
     - pump clock; first period error; run time
     - 15.404 MHz; -1.758%; 59 s (20 ps)
     - 15.404 MHz; -1.759% (10 ps)
     - 15.487 MHz; -1.481%; 56 s
     - no
   * - agreement bench ends its lock at 6.9 us, compares the windows that end after 5 us, and
       bypasses quiet devices; the model's block runs take five ring levels and four pump
       levels
     - count error; transistors' late count; PCODE
     - 0.219; 120; 129 (windows after 8 us, CI run of commit 381becb)
     - not run
     - -0.307; 120; 129
     - yes
   * - the agreement's 6.9 us lock with and without bypass, at tt
     - transistors' late count; PCODE; well at the end
     - 120; 129; -0.3706 V (without bypass)
     - 120; 128; -0.3682 V (without bypass)
     - 120; 129; -0.3696 V (CI run of commit 4eb91cc)
     - yes

The hold bench's bypass was judged at ff_hot alone before the two-core CI run, and that run
showed the move at ss_cold, so it was dropped after the run.

The agreement row is judged against its own limit of 2 counts and the transistors' figures.
Bypass left its late count and PCODE where they were and moved the well by 1.0 mV, where
halving the step moved PCODE by one count and the well by 2.3 mV. The model's rows
with fewer block levels are in doc/failures.rst ("Run time on two cores after the rebuild").
The model bench and the agreement bench also share their block runs at tt through
build/blocks_cache, so the second of the two reads the first one's results. Each bench's own
folder then holds a cache.log in place of the run.

Runs of the sign-off
--------------------

.. include:: run_times_table.rst
