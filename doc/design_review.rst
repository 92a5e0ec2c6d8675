Design review
=============

The plan of junwell was reviewed before design by readers who had no part in
it, working concrete cases by hand from the kit's model files. A second reading
of the plan and the specification added two cases (S1 and S2). A review of the
pumps as built, with short runs of the pumps alone and the real pump clock,
found three more (T1 to T3). The runs at the crossings of the specification's
ranges added C1 and C2, drawing the ring added L1, and the loop model added
M1. The review of the plan beyond the specification added N4, the run-time
budget, and the review of the pump rebuild and the two-core budget added V1,
V2 and P1 to P5. The power-up bench added U1, and the negative pump's device row and
the watch of its logic nodes added U2 and U3. Each row names
the run or test that covers the case, and says whether that run exists yet.
The runs are `signoff sim` or `signoff run` on ``signoff/junwell.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A two-stage Dickson of diode-connected thick-oxide NMOS has almost no
       drive at ss_cold, so lock takes over 27 us.
     - blocks lock
     - One-stage negative Dickson with charge-transfer switches.
     - pump_neg bench at every corner (voc_v, step_020_mv, step_045_mv).
       Exists.
   * - R2
     - Pump wells on a fixed node forward-bias a junction each cycle.
     - blocks lock
     - PMOS n-wells on VSS. The NMOS isolated p-well sits on VBB, and every
       NMOS gate is coupled up from VBB, so a closed transfer switch holds its
       branch at VBB. This replaces the plan's cross-coupled well pair, which
       lets the branch run a threshold below the well before it follows.
     - pump_neg bench, fwd_mv from VBB = 0 V at every corner, and fwd_mv
       in the lock bench. Both exist. Not met at tt and ss_cold (see
       signoff/pending).
   * - R3
     - A pump that runs the whole window moves the count by up to 11.8
       counts, and the loop hunts.
     - blocks lock at ff_hot
     - Pump runs only inside the 16-period gate.
     - lock bench at every corner, and the model bench at every corner with
       the measured slope, steps and rates: 1000 draws with the pump clock
       anywhere in its +-20% band, worst late error 2 counts at every corner.
       One window at rate 001 moved the count up to 2.45 counts at tt and
       2.48 at ss_cold with the pump before its rebuild. With the rebuilt
       pump's smaller step it moves up to 1.97, 1.94 and 1.69 counts at tt,
       ss_cold and ff_hot, inside the 2-count budget (model_slow_step), and
       the count crossed the dead band in 5, 14 and 0 windows of all draws
       (CI run of commit 885e0cd). Both in CI.
   * - R4
     - A loop orbiting -2, 0, +2, 0 never raises LOCK.
     - LOCK wrong
     - LOCK rises on two windows with abs(e) <= 2.
     - Case orbit of the controller bench (ctrl_bench), which forces the
       errors -2, 0, +2, 0 and every rule-table boundary window by window
       and checks LOCK after each, and lock_rise_us in the lock bench. Both
       run in CI.
   * - R5
     - Return-pump gate drive referred to VBB pushes the well above 0 V.
     - breaks never above ground
     - Gates coupled through their own capacitors, so the drive charge
       returns to VSS. The transfer switches are PMOS on an n-well at VSS,
       whose channel charge leaves the well more negative. The clock is gated
       ahead of every driver. A stopped pump holds every switch open.
     - pump_ret bench (step_005_pct, step_045_pct, step_100_pct,
       vbb_max_mv) at every corner. Exists.
   * - R6
     - EN falling during the zero-bias count, or K = 0, leaves the negative
       pump running to its floor.
     - breaks the product
     - EN falling before PCODE_VALID returns to idle. No pump without
       PCODE_VALID. K synchronised and taken on two equal samples. LIMIT on
       an unreachable target.
     - Cases en_drop (EN falls in each of the 22 REF periods of ZERO and
       COUNT0), k_step (K steps 31 to 32 and 60 to 50 through a one-period
       glitch at all 18 phases of a window) and k_zero (LIMIT after four far,
       still windows, no pump after it) of ctrl_bench, in CI. The whole
       circuit with K = 0 at ff_hot for 20 us (make zero-k, run on 2026-12-23
       with the deck of commit 873bef6) raised LIMIT
       10.27 us after EN and stopped the pump, with the well no lower than
       -1.259 V.
   * - R7
     - The open clamp let the well float above 0 V in reset and hold.
     - false bench start
     - Clamp closed by reset until PCODE is latched. Bench leakage vanishes at
       zero bias. Refresh every 256 REF periods of hold.
     - The reset test (ctrl_reset) checks clamp = 1 and every other output
       bit under RST_N and after its release. Case hold of ctrl_bench holds
       for 2 ms and checks each refresh window, 256 REF periods of hold
       apart. vbb_en_mv in the lock bench. All run in CI.
   * - R8
     - A ring that never reaches the counter scores as a perfect lock.
     - verification hole
     - A count below 32 raises LIMIT. The lock and hold benches fail when
       PCODE lies outside 64 to 255 or the well stayed above -0.1 V.
     - Guard in the lock figures (tested in tests/test_lock_figures.py) and
       in the hold bench. Case dead_ring of ctrl_bench (counts of 0, 20 and
       31 raise LIMIT with the clamp closed and no pump, 32 passes). All in
       CI. No planted fault stops the ring in the whole circuit, because a
       whole-circuit fault run at three corners would take about an hour.
   * - R9
     - Whole-circuit runs of 16 to 40 minutes push CI over budget.
     - CI over budget
     - Ring of at most 120 MOSFETs, lock run of 11.1 us, faults on short
       benches.
     - Run times of the lock, hold and recover benches at every corner in
       doc/run_times.rst. The lock at ff_hot took 17.1 and 21.0 minutes
       against 15, listed in signoff/pending. CI took 23 and 29 minutes.
   * - R10
     - 160 MHz needs too many NAND2 stages and too much power.
     - thin margin
     - Thirteen stacked NAND stages with capacitor load.
     - tuning bench at every corner (f0_mhz, drop_pct, counts_per_volt,
       ring_power_mw). 78 MOSFETs. Exists.
   * - R11
     - The slowest pump clock could miss the start-up row at ss_cold.
     - blocks startup_pump_clock
     - Slowest rate 13 MHz or more, bias live while gated.
     - startup and pump_clk benches at every corner. Exists.
   * - R12
     - K = 0 drives the well below the ring model's body bias range.
     - devices outside their model
     - VBB never below -1.8 V, set by the pump's open circuit.
     - pump_neg voc_v at ff_hot (-1.36 V), in CI. The whole circuit with
       K = 0 at ff_hot for 20 us (make zero-k, 2026-12-23) went no lower than
       -1.259 V,
       because LIMIT stopped the pump 10.17 us after EN.
   * - R13
     - Default bridge thresholds clock every edge twice.
     - wrong counts
     - Both adc_bridge thresholds at vdd/2, dac_bridge high level {vdd}.
     - pcode_error_counts in the lock bench at every corner. Exists. At tt
       the lock bench's PCODE of 128 lies 0.1 counts from the tuning bench's
       f0 x 800 ns.
   * - R14
     - The first count after hold is stale.
     - wrong first window
     - The ring runs two clearing periods before the gate opens.
     - Case first_count_after_hold of ctrl_bench changes the ring's rate
       during hold and checks that the first refresh window and the first
       window after resume count the new rate, in CI.
   * - R15
     - PCODE is ready 1.2 us after EN, so lock in 5.5 us was short.
     - wrong claim
     - Lock stated as 5.7 to 6.6 us from e = -11.
     - settle_us in the lock bench at every corner. Exists.
   * - S1
     - Lock and hold approach the target from above, so the return pump never
       works in the whole circuit, and a dead or miswired return pump passes
       every row.
     - blocks a corner in use
     - A whole-circuit bench pulls the well to -1.0 V after calibration and
       the loop must bring the count back within 2 counts, with VBB never
       above 0 V.
     - recover bench at every corner (late_error_counts, peak_error_counts,
       vbb_max_mv). Exists.
   * - S2
     - With each PMOS gate on the opposite branch, a branch node of the
       negative pump reaches about +0.5 V on the first edges and forward-biases
       its p+ junction.
     - breaks no forward bias
     - Each PMOS gate is driven through its own capacitor, closes before its
       branch rises and opens before it falls. Branch edges are slow ramps.
       The largest forward voltage fell from 350 to 183 mV at tt, short of
       100 mV (three attempts in the failure log). The rebuilt pump holds
       each flying capacitor's bottom plate while a switch edge passes and
       restores through a thin-oxide switch. Its start from 0 V gives 96 mV
       at tt and 114.5 mV at ff_hot (CI run of commit 885e0cd).
     - pump_neg bench fwd_mv from the first edge at every corner, and
       fwd_mv in the lock bench from enable. Both exist. The lock meets
       100 mV at tt and ss_cold and misses at ff_hot (126.1 mV), and the
       pump bench misses in its 1 pF open-circuit run. Listed.
   * - T1
     - The stopped negative pump leaves branch_a, gate_na and gate_nb floating
       at the well level of the stop. A later rise of VBB leaves these n+
       nodes 0.4 to 0.54 V below the p-well.
     - breaks no forward bias
     - Three weak park NMOS, driven through a VBB-to-VDD level shifter, tie
       the three nodes to VBB while the pump is stopped. From -1.0 V with a
       1.5 us rise the largest forward voltage fell from 684 mV to 28 to
       54 mV.
     - pump_neg bench fwd_parked_mv at every corner, and recover bench
       fwd_mv watching the same nodes. Exists. Met in the pump bench at
       every corner and crossing with the rebuilt pump (28 to 76 mV). The
       recover bench gives 98.7, 100.2 and 122.4 mV at tt, ss_cold and
       ff_hot (CI run of commit 885e0cd), listed.
   * - T2
     - At rate 001 the switches are released before the last branch ramp
       ends, so at ff_hot branch_a goes 530 mV below VBB.
     - breaks no forward bias
     - The stop delay starts when the pump's own phase chain goes quiet, so
       the switches stay live until after the last ramp at any rate and
       phase.
     - pump_neg bench fwd_stop_mv, stopped at rate 001 at six phases of the
       real pump clock, at every corner. Exists. Met with the rebuilt pump
       at every corner and crossing (75 to 93 mV, CI run of commit
       885e0cd).
   * - T3
     - In steady pumping at -0.45 V at ss_cold, branch_b goes 138 to 174 mV
       below VBB, so the start-up kicks are not the whole cause.
     - breaks no forward bias
     - Cause traced to the opening kick of transfer switch nb onto a floating
       branch while restore switch pb closes too slowly at ss and -40 C.
       The pump clock's duty cycle is now 50%, which removed a 290 mV case at
       tt. Larger cancel capacitors met this case but broke start-up, and
       were taken out.
     - pump_neg bench fwd_steady_mv (rates 111 and 001 with the real clock)
       and fwd_deep_mv (-1.0 V) at every corner. Exists. The rebuilt pump,
       whose held plates take the kick and whose thin-oxide restore switch
       conducts at ss_cold, meets both at every corner and crossing (74 to
       93 mV, CI run of commit 885e0cd).
   * - C1
     - The pump clock's rates hold only while the resistor corner follows the
       MOS corner. Slow and cold MOS with low R and C runs 20 to 44% fast,
       fast and hot MOS at low supply with high R and C runs below the 13 MHz
       floor.
     - blocks a corner in use
     - Not mended. Three references were tried (doc/failures.rst). The
       clock's duty cycle and its stop were mended on the way.
     - signoff/crossings.toml pump_clock rows at five crossings, run in CI,
       and make crossings. Exists. Listed.
   * - C2
     - The return pump's step at -1.0 V is 0.92% at ss_cold_rc_low, under the
       1.0% of its row, because the restore switch leaves the share
       capacitor at -136 mV.
     - slows recovery
     - Not mended. Wider restore switches lifted the well above ground.
     - signoff/crossings.toml pump_ret_step_deep. Exists. Listed.
   * - L1
     - The drawn ring carries 3.3 to 4.3 fF of wiring on each stage output
       against the 2 fF estimate, so it ran at 110 counts at tt.
     - misses PCODE of 128
     - NMOS stack widened from 0.42 to 0.59 um, giving 128.6 counts at tt
       on the extracted ring. Every stage is drawn alike in two rows with a
       dummy at each end, and the fold and return wires add at most 1 fF.
     - signoff/ring.toml (DRC, LVS, ring_drop on the extracted ring) and
       every bench of signoff/junwell.toml on the extracted ring. Exists.
   * - M1
     - A target that lies 4 to 7 counts beyond the negative pump's floor
       (K = 50 at tt, 48 and 49 at ss_cold, 52 at ff_hot) never raises LIMIT,
       so the pump runs at its floor with neither LOCK nor LIMIT.
     - wrong LIMIT pin
     - A stall rule beside the far rule. A pump that runs without LOCK must
       move the count 2 counts toward the target within 10 windows, or
       LIMIT rises.
     - K sweep of the model bench from 0 to 63 at every corner, with the
       rows model_sweep_undecided and model_sweep_false_limit, the
       controller bench's stop_short and return_stops cases, and make
       limit-k50. Exists.
   * - N4
     - The whole-circuit runs of CI used about 180 ngspice-minutes, and the
       n-well mode would add at least four whole-circuit runs on a macro
       of about 800 MOSFETs (estimate), 300 to 400 minutes in all.
     - CI over its aim and past its limit on two cores
     - Whole-circuit runs made cheaper first, by levers that move no figure
       beyond its quantisation, and every time-out four times its run. The
       n-well mode is to be a second macro, so that the runs of the
       specification's mode don't carry its blocks, and its rows stay
       pending until a budget from measured runs of both macros fits.
     - doc/run_times.rst, from the clean-clone CI run of commit c179ea1,
       for the specification's macro. The budget is not met yet and is
       listed as lock_run_time. The n-well macro is not built, so its
       minutes don't exist yet.
   * - V1
     - CI held to two cores ran past its two-hour limit, 145.7 minutes
       for a clean clone that took 40.4 minutes on eight cores.
     - CI past its limit on two cores
     - The pumps and the pump clock rebuilt from hand-written devices, 190
       MOSFETs in place of 323 (209 since commit 2941465), which took the
       lock at tt from 21.1 to 11.3 minutes, and seven levers on the benches
       of 2026-12-24. The budget is not met yet and stays listed as
       lock_run_time.
     - doc/run_times.rst, from the clean-clone CI run of commit 2941465
       held to two cores: 98.1 minutes, within CI's two hours, against
       the budget of 75.
   * - V2
     - Halving the largest step moved the hold droop by more than the fixed
       digit that levers had been judged by.
     - wrong rule for levers
     - A lever is judged against the move that halving the reference's
       step makes, figure by figure.
     - Hold runs at ff_hot at 100 and 50 ps and with the paced lever, and
       the pump bench's restart run at tt likewise, all on 2026-12-23
       (doc/run_times.rst). Both levers moved their figures further than
       the halved step and were dropped. The levers of 2026-12-24 were
       judged the same way, each beside its halved step (doc/run_times.rst).
   * - P1
     - A cross-coupled bulk-switching pair leaves its well floating against
       kicks smaller than a threshold, and an n-well pulled below the
       substrate is a new forward-biased junction.
     - the suggested cure adds a junction
     - No bulk-switching pair. The return pump's transfer switches sit in
       n-wells of their own, driven from the ordered phases by inverters
       between VDD and VSS, and the negative pump switches no well.
     - pump_ret bench fwd_mv, which watches both switched n-wells against
       the substrate and their p+ terminals against the n-wells, and the
       lock and recover benches, which watch the same nodes. In CI.
   * - P2
     - A restore and a transfer switch that overlap join ground to the well
       while every junction stays within its rails.
     - the order can fail while every row passes
     - The overlap is measured as charge per cycle from VSS into VBB
       through both switches of a branch at once.
     - Rows pump_neg_overlap and pump_ret_overlap, under 5% of the step's
       charge, at every corner and crossing. In CI.
   * - P3
     - Kit flip-flops and dynamic hand-built state nodes left runt pulses
       and idle edges after a long stop.
     - runt first pulse
     - No kit cell orders the pumps or divides the pump clock. Every
       hand-built state node is static or held by a keeper, and is reset by
       a level held while its block is stopped.
     - pump_neg bench restart after 13 us stopped, with its state nodes
       printed, rows pump_neg_junctions_restart and pump_neg_restart_pulse
       at every corner and crossing. The negative pump's arm latch was reset
       only by a high clock phase until commit 2941465, which resets it by EN
       low. The restart's junction figure is met at every corner and
       crossing in the CI run of commit 2941465.
   * - P4
     - A larger step in hold included the stop itself and once passed
       pulses through a stopped clock gate.
     - a lever that changes what the row measures
     - A larger step only once the pumps are parked and the divider is
       cleared, judged on runs that agree up to that point.
     - Hold runs at ff_hot of 2026-12-23 and 2026-12-24. Paced steps moved
       the droop and the well at EN fall further than halving the step, or
       made the run slower, so the hold bench keeps the 100 ps largest step.
       Bypass of quiet devices moved the droop at ss_cold 17 times further
       than halving the step did and was dropped too.
   * - P5
     - 150 ngspice-minutes on two cores leave no room for a slower host.
     - CI misses on a slower host
     - Budget of 75 minutes on two cores and 120 ngspice-minutes.
     - The clean-clone CI run of commit 2941465 held to two cores, in
       doc/run_times.rst: 98.1 minutes and 182.2 ngspice minutes. Not
       met, and listed as lock_run_time.
   * - U1
     - After a supply ramp, idle pumps' coupled gates sat 0.5 to 0.9 V above ground.
     - forward bias from power-up
     - Both pumps' restore gates and the return pump's transfer gates are tied to ground while stopped.
     - Power-up, lock and recover benches, in CI.
   * - U2
     - Floating stack nodes of the negative pump's logic held a 1.8 V device at 2.4 V.
     - oxide stress
     - Driven middle nodes in the release, clock gate and latch writers.
     - Device-voltage row of the pump bench, in CI.
   * - U3
     - The negative pump's tie driver swung 0.84 V below ground at each release.
     - forward bias
     - Short switches at the output, long devices at the rails, 32 fF.
     - Junction watch of the pump and power-up benches, in CI.
   * - U4
     - EN falling just before a clock edge pushed the return pump's drives up to 130 mV below ground.
     - forward bias
     - The enable gates the clock before the drive stacks.
     - Return pump stop bench, in CI.
