junwell datasheet
=================

junwell measures the NMOS process of a SKY130 die with a replica critical-path ring and then
holds the isolated p-well of a logic region at the reverse body bias that slows the ring to
K/64 of its zero-bias rate. You read the zero-bias count as the process code PCODE and can use
it to trim bias currents. The ring is 13 NAND stages with a three-high stack of nfet_01v8 in
the p-well, so the well voltage VBB tunes the pull-down of every stage the way it tunes the
logic region's critical path.

The ring is drawn, and every figure that involves it comes from its extracted netlist
(capacitance only). The pump clock, both pumps, the ring buffer and the controller's output
buffers are simulated as schematics with estimated wire loads. The controller is synthesisable
SystemVerilog. In the whole-circuit benches it runs in ngspice through d_cosim and Icarus
Verilog, and it is taken through the kit's OpenROAD flow on its own. Each table says which
netlist and which run its figures come from. The results table, the lock plot, the pump
figures and the known limits come from the run of `.ci/run` on a clean clone of commit 1b966f0
on 2026-12-25, on eight cores. The tables that name the CI run of commit 2941465 come from the
run of `.ci/run` on a clean clone of that commit on 2026-12-24, held to two cores, and have not
been made again since the pumps' later changes. Each run ran `signoff run` on every
configuration in signoff/.

Block diagram
-------------

::

                REF 20 MHz   RST_N   EN   K[5:0]
                    |          |      |     |
              +-----v----------v------v-----v------+
              |  controller (rtl/junwell_ctrl.sv)  |---> PCODE[8:0], PCODE_VALID,
              |  count, rule table, LOCK, LIMIT    |     LOCK, LIMIT
              +--+--------+-----------+--------+---+
        ring_en  |  rate  |     dn_en | up_en  | clamp
                 |        v           |        |
                 |  +-----------+     |        |
                 |  | pump clock|-----+--------+------+
                 |  +-----------+     |        |      |
                 v                    v        v      |
           +-----------+        +---------+ +--------------+
           | replica   |        | negative| | return pump  |
           | ring      |        | pump    | | and clamp    |
           +--+----+---+        +----+----+ +------+-------+
              |    ^                 |             |
    ring_buf  |    |                 v             v
    to count -+    +--------------- VBB (p-well of the logic region, 20 pF)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, -40 to 85 C
   * - vbb
     - analog
     - p-well of the logic region, 20 pF with up to 10 nA of leakage
   * - ref
     - input
     - 20 MHz reference clock
   * - rst_n
     - input
     - asynchronous reset, active low, closes the zero clamp at once
   * - en
     - input
     - rising starts calibration, later falling and rising stop and resume tracking
   * - k5 .. k0
     - input
     - lock fraction K, target = (K x PCODE) >> 6
   * - pcode8 .. pcode0
     - output
     - ring cycles in 16 REF periods at zero body bias
   * - pcode_valid
     - output
     - PCODE is latched and at least 32
   * - lock
     - output
     - two windows in a row within 2 counts of target, low again at 4
   * - limit
     - output
     - the ring did not run, or the target is out of reach

Operation
---------

While RST_N is low, the zero clamp shorts VBB to VSS, and the ring and both pumps are
stopped. The clamp stays closed until PCODE is latched, so the well never floats before
calibration. After RST_N rises, the controller waits for EN.

.. list-table:: Start-up sequence, times from EN rising
   :header-rows: 1

   * - Step
     - REF periods
     - Time
   * - EN is synchronised and the ring starts at zero bias
     - 3
     - 0.15 us
   * - The counting gate opens after 4 periods of ring start-up
     - 7
     - 0.37 us
   * - The gate closes after 16 periods (800 ns)
     - 23
     - 1.17 us
   * - The count is latched as PCODE two periods later, PCODE_VALID rises and the clamp opens
     - 25
     - 1.27 us
   * - Each tracking window of 18 periods ends
     - 25 + 18 n
     - 1.27 + 0.9 n us
   * - LOCK rises after two windows in a row with abs(e) <= 2 (lock bench at tt, CI run)
     -
     - 3.97 us

In each tracking window the gate is open for 16 periods, and the pump that was chosen at the
end of the previous window runs for exactly those 16 periods. In the last 2 periods the count
crosses into the REF domain, and the next pump is chosen from the error e = target - count.

.. list-table:: Rule table
   :header-rows: 1

   * - Error e
     - Pump clock
     - Pump
   * - e <= -8
     - 50 MHz
     - negative, the well falls and the ring slows
   * - -8 < e <= -4
     - 33 MHz
     - negative
   * - -4 < e <= -2
     - 15 MHz
     - negative
   * - -2 < e < 2
     - stopped
     - none
   * - 2 <= e < 4
     - 15 MHz
     - return, the well rises toward 0 V
   * - 4 <= e < 8
     - 33 MHz
     - return
   * - e >= 8
     - 50 MHz
     - return

If EN falls before PCODE_VALID, the controller returns to idle with the clamp closed, and
the next EN rise starts a new count. If EN falls later, the pumps stop about two REF periods
after it, because the controller enables them only while its synchronised EN is high. The
window under way then finishes its count with no pump, the ring stops, and the well holds on
its own capacitance. PCODE and the target are kept. After 256 REF periods of hold the ring runs for 2 clearing periods and one refresh
window, so a refresh starts every 276 REF periods (13.8 us). When EN rises again, the ring
runs its 2 clearing periods and tracking resumes without a new PCODE. The pump of a refresh
window and of the first window after resume is chosen from the last count before the hold.
In hold the well drifts toward ground by the leakage of the logic region, the ring and the
pumps. How far it moves in 10 us also depends on the phase at which the pumps stop, because a
pump that stops finishes its last whole pulse and parks about 100 ns later. The pumps alone
(make hold-phase, run on 2026-12-24 on commit 2941465), stopped at six phases of the rate-001
clock from -0.45 V, moved the well by 11.7 to 16.5 mV in 10 us at ff_hot, a spread of 4.8 mV,
and by 10.0 to 15.4 mV at tt and 85 C. The last pulses take it about 5 mV down, and as the
negative pump parks its level shifter lifts it by 8.8 mV within 10 ns (a scratch run of the
first phase at ff_hot on 2026-12-24). That step holds the charge of the shifter's two hold capacitors. One
of them returns to VBB so that the release for a window no longer lifts the well, which moved
its charge from the release to the park and added about 4.5 mV to the droop. The same run with
the pumps before this change on 2026-12-23 gave 7.9 to 11.1 mV at ff_hot.

In the whole circuit at 85 C the hold row reads 5.38, 5.09 and 7.41 mV at tt, ss_cold and
ff_hot (CI run of commit 2941465), against 5.49, 5.08 and 7.51 mV in the CI run of commit
381becb before this change. The figure is good to about half a millivolt. At ff_hot, halving
the largest step moved it from 7.51 to 8.10 mV on the earlier design, because the loop locked
at another count inside the dead band, and at ss_cold to 5.14 mV (runs of 2026-12-24).

Only RST_N starts a new PCODE measurement. Released with EN already high, it gives PCODE about
26.5 REF periods later, because the reset synchroniser comes before the enable's (counted
from the controller's registers).

K is synchronised, taken only after two equal samples, and applied at a window boundary.
LIMIT tells you that the well can't reach the target. Two rules raise it.

.. list-table:: LIMIT rules
   :header-rows: 1

   * - Rule
     - Raises LIMIT when
   * - far
     - abs(e) >= 8 for four windows in a row while the count moves by at most 1 a window
   * - stall
     - a pump runs without LOCK (abs(e) >= 2) and the count moves less than 2 counts toward
       the target over the 10 windows after the window that started the stretch

The stall rule starts a stretch at the first pushing window and starts it again after every
move of 2 counts toward the target, or when the pump changes direction. Once LIMIT is high,
the controller stops the pump and keeps LOCK low until K changes or RST_N falls. A zero-bias
count below 32 raises LIMIT at once and keeps the clamp closed.

Choosing K
----------

K sets the target as a fraction of PCODE. The well can only slow the ring by the tuning range,
so a small K is out of reach. The loop model sweeps K from 0 to 63 at each corner, with 100
draws for each K over 40 us, and the table gives the range of K whose every draw settles
within 2 counts by 8 us and stays there.

.. list-table:: Range of K that locks within 8 us (model bench, CI run of commit 2941465)
   :header-rows: 1

   * - Corner
     - Lowest K
     - Highest K
     - Highest K that raised LIMIT
     - Latest LIMIT, tracking window
   * - tt
     - 55
     - 63
     - 50
     - 33
   * - ss_cold
     - 54
     - 63
     - 49
     - 34
   * - ff_hot
     - 56
     - 63
     - 52
     - 35

K = 60 is the design point of every row. Keep K inside the range of your slowest-tuning
corner (56 to 63 over the three corners). Over the whole sweep no draw ended with neither
LOCK nor LIMIT, and no draw raised LIMIT while its target lay more than 2 counts above the
count at that draw's pump floor. In that run LIMIT rose by the 35th tracking window at the
latest, about 33 us after EN. The rebuilt negative pump's smaller step moved the lowest K up
by one at tt and ff_hot, and the changes of commit 2941465 once more at tt. A K just below the range locks late or raises LIMIT, as the target nears the
count at the pump's floor. K is at most 63, so every target lies below PCODE, and no target is
out of reach above it.

The whole circuit with K = 50 at tt (make limit-k50, run on 2026-12-23 with the deck and
netlists of commit c179ea1) sets a target of 100 counts against a PCODE of 129. The count
fell to 104 by 12.07 us after EN and stayed at 103 and 104, the negative pump's floor there,
with the well at -1.31 V. LIMIT rose at the end of tracking window 22, 21.07 us after EN, and
the pump stopped 20.97 us after EN. LOCK stayed low.

The whole circuit with K = 0 at ff_hot (make zero-k, run on 2026-12-23 with the deck and
netlists of commit 873bef6) raised LIMIT 10.27 us after EN and
stopped the pump 10.17 us after EN, with the well no lower than -1.259 V. The ring's devices
are modelled down to -1.95 V of body bias. Neither of these two runs has been made again on the
rebuilt pumps, whose open-circuit level is -1.37 to -1.43 V.

Lock at the typical corner
--------------------------

.. image:: lock_tt.png

The plot is the lock bench at tt, K = 60, with the extracted ring, drawn by doc/plot_lock.py.
`make lock-plot` runs the bench and draws it. This plot was drawn by doc/plot_lock.py from the
lock bench at tt in the CI run of commit 1b966f0 on 2026-12-25. The bench ramps the supply
from 0 V over 100 ns, releases RST_N at 300 ns and raises EN at 513 ns, and the time axis
starts at the ramp. PCODE is 129 and the target 120. The count settles within 2 counts of the
target 3.01 us after EN, and LOCK rises at 3.91 us. The negative pump's windows carry the well
to about -0.41 V, and the count then reads 119, one count below the target and inside the dead
band, so the return pump does not run. The small steps up in VBB as each window ends are the
park level shifter's charge as the pump parks.

Results
-------

The corners are tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C, high R and C) and ff_hot (1.89 V,
85 C, low R and C). The hold row runs at 85 C at each corner. The table holds every row of
signoff/junwell.toml, locked and the project's own, and the drawn ring's row of
signoff/ring.toml. A figure that misses its limit is marked unmet. The rows of the blocks at
the crossings of the specification's ranges are in doc/crossings.rst.

.. include:: results_table.rst

The power row is the VDD power of the blocks on transistors and of the controller's output
buffers, averaged from EN to 8 us. The controller's logic runs in d_cosim and draws no VDD
current in that run, so the row leaves it out. The Controller section gives the flow's
estimate for the logic.

In the CI run of commit 1b966f0 the controller bench made 628 checks with 0 failures, and the reset test checked
12,749 output bits with none unknown. The flow's slack is the worst over its slow and fast corners.
The netlist column says what each bench simulates. signoff's own table calls every figure of
this configuration a schematic figure, because the configuration is of kind models, but the
ring in those benches is the extracted one.

Loop model
----------

model/loop.py simulates the loop window by window, as the controller sequences it. Each count
is the ring's rate, integrated over the 16-period gate while the well moves, plus the ring's
phase at the gate's start and its accumulated jitter, rounded down. The well is 20 pF with the
bench's 10 nA leakage, and each pump moves it by its step per cycle at the pump clock's rate
for its code. The model bench takes every parameter from block simulations that it runs itself
at the same corner, with the extracted ring.

.. list-table:: Model parameters from the block runs (model bench, CI run of commit 2941465)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - ring rate at 0 V
     - 160.72 MHz
     - 130.53 MHz
     - 196.30 MHz
   * - ring rate at -1.0 V
     - 135.83 MHz
     - 107.65 MHz
     - 170.05 MHz
   * - counts per volt near the lock point
     - 21.0
     - 19.2
     - 22.2
   * - ring mismatch, sigma/mean of f0, 8 samples
     - 0.24%
     - 0.27%
     - 0.22%
   * - pump clock at rates 001, 011 and 111
     - 15.4, 36.0, 53.6 MHz
     - 14.7, 30.4, 42.9 MHz
     - 13.8, 34.4, 53.1 MHz
   * - negative step at -0.45 V, rate 111
     - 5.30 mV
     - 5.79 mV
     - 4.78 mV
   * - return step at -0.45 V, rate 111
     - 1.39%
     - 1.58%
     - 1.21%
   * - period jitter, an estimate from .noise
     - 1.87 ps
     - 1.15 ps
     - 2.00 ps

The jitter is an estimate from .noise on one ring stage at its switching point, integrated
from 100 MHz to 10 GHz and divided by the slope of the stage's edge, because ngspice has no
periodic noise analysis and its devices are silent in transient. Over an 800 ns gate it moves
a count by about 0.003 counts, against 0.5 counts of quantisation. The model uses each rate's
own step. With the rebuilt negative pump the step at -0.45 V hardly depends on the rate any
more (5.32, 5.32 and 5.30 mV near -0.46 V at tt for rates 001, 011 and 111, where the pump before
its rebuild gave 7.0, 6.7 and 5.4 mV).

The model runs 1000 draws at each corner with a fixed seed. Each draw takes a random start
phase, the jitter, a mismatch scale on the ring's rate from the measured sigma, and pump clock
rates anywhere within 20% of the measured ones, the band of the pump clock's own rows. The
histogram gives the late error of every draw, drawn by doc/plot_model.py from the draws of the
CI run of commit 2941465.

.. image:: model_error.png

.. list-table:: Model draws, K = 60 (model bench, CI run of commit 2941465)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - worst late error, and its 99.9th percentile
     - 2, 2 counts
     - 2, 2 counts
     - 2, 2 counts
   * - draws within 2 counts
     - 100%
     - 100%
     - 100%
   * - settling time, median and worst
     - 3.07, 4.87 us
     - 3.07, 5.77 us
     - 3.07, 3.97 us
   * - PCODE, mean and sigma
     - 128.6, 0.53
     - 104.4, 0.51
     - 157.1, 0.51
   * - PCODE, lowest and highest
     - 127, 130
     - 103, 106
     - 156, 158
   * - one window at rate 001, largest move
     - 2.00 counts
     - 1.96 counts
     - 1.68 counts
   * - windows at rate 001 that crossed the dead band
     - 10
     - 13
     - 0

The plan's loop budget asked that one window at rate 001 move the count under 2 counts, so
that a reading of -2 can't end beyond +2. With the measured slope of 19.2 to 22.2 counts per
volt and a clock at the top of its band, it moved up to 2.48 counts with the negative pump
before its rebuild. The rebuilt pump steps 4.8 to 5.9 mV a cycle at -0.45 V in place of 7.0 mV,
and the largest move is now 1.996 counts at tt, at the edge of the budget and inside it. The
count still crossed the dead band in 10, 13 and 0 windows of the 1000 draws at tt, ss_cold and
ff_hot, and every draw locked within 2 counts.

The model takes the ring's rate at five well levels and each pump's step at four, and joins
them by straight lines. At tt those lines miss the rate at the levels between them by at most
0.12 MHz, a tenth of a count (model bench at tt in the CI run of commit 381becb, which took
eight ring levels).

The agreement bench runs the same block simulations and the model at tt, then the whole
circuit on transistors to 6.9 us. Over the two windows that end after 5 us, the model's mean
count is 119.90 and the transistors' is 119.00, so count_error is 0.90 counts, within the 2
counts of the agreement row (CI run of commit 2941465). Over the windows that end after 8 us
of the full lock it was 0.22 counts (CI run of commit 885e0cd). The model moves the
well 5 to 9% further per negative window than the whole circuit, because it leaves out the
pump's start and stop kicks of about 2 mV (the model's windows against the lock bench's window
log at tt, runs of 2026-12-23 on the netlists of commit 873bef6).

Replica ring
------------

.. image:: ring_layout.png

The drawn ring is 33.33 um by 15.17 um. Its thirteen stages sit in two rows, stages 1 to 7
from left to right and 8 to 13 back, each row with a dummy stage at both ends, in one deep
n-well ringed by n-well on VDD and a substrate tap ring on VSS. signoff/ring.toml finds zero
DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match.
layout/check_implants.py finds every diffusion and tap enclosed by its implant by at least
0.125 um, as the kit's rules nsd.5a and psd.5a ask. signoff's decks pass a tap whose implant
stops flush with its end, so this own check stands beside them. The
schematic has no wire estimates, so it runs about 30% faster than the drawn ring, and only
the extracted ring stands for the macro.

.. image:: ring_rate.png

.. list-table:: Ring, extracted and schematic (model bench)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f0, extracted
     - 160.72 MHz
     - 130.53 MHz
     - 196.30 MHz
   * - f0, schematic
     - 208.69 MHz
     - 169.64 MHz
     - 254.45 MHz
   * - f at -1.0 V, extracted
     - 135.83 MHz
     - 107.65 MHz
     - 170.05 MHz
   * - f at -1.0 V, schematic
     - 178.33 MHz
     - 141.69 MHz
     - 222.46 MHz
   * - PCODE from the lock bench
     - 129
     - 104
     - 156
   * - VBB at lock, K = 60
     - -0.393 V
     - -0.410 V
     - -0.489 V

The extracted figures come from the model bench of the CI run, and the schematic figures from
`signoff sim signoff/junwell.toml model --schematic` on the same commit. The plot is drawn by
doc/plot_rate.py from those two runs. `make model-plots` makes both runs and both plots.

Pumps and pump clock
--------------------

The pump clock is a current-starved ring running at twice the output rate into a hand-built
single-phase divider, so each output phase is one whole ring period and the duty cycle is
50%. A static latch keeps the ring running until the falling output edge after the rate goes
to 000, so the clock always stops low and never cuts a pulse. A slow clear node then holds
the divider and the latch at rest. The clock has 64 MOSFETs and no kit cell.

The negative pump is a one-stage Dickson with two anti-phase branches and charge-transfer
switches. Its transfer NMOS sit in a p-well on VBB with their gates coupled up from VBB, and
its restore switches are thin-oxide PMOS in an n-well on VSS with their gates coupled below
ground, which conduct well at ss and -40 C. Weak long devices ramp each flying capacitor's
bottom plate, and strong stacks hold that plate at its rail while a switch edge passes, so a
gate kick lands on the whole flying capacitor. Two latches pass only whole clock pulses, and
about 100 ns after its last pulse the pump parks with every switch open, its n+ nodes tied
to VBB and its restored branch tied to ground. While it is parked, and from power-up, each
restore gate is tied to ground by an NMOS in an isolated p-well of its own. Each latch is
written through an inverter and a transmission gate, and an inverter of the enable drives the
middle node of the clock gate and of the park release, so none of these nodes floats. No 1.8 V device holds more than 1.81, 1.72 and 1.90 V between two
terminals for 5 ns at tt, ss_cold and ff_hot, against the kit's 1.95 V. It has 103 MOSFETs
and no kit cell. Its open-circuit level is -1.40, -1.36 and -1.42 V at tt, ss_cold and
ff_hot, and it moves the well by 5.2, 5.6 and 4.7 mV a cycle at -0.45 V (pump_neg bench,
CI run of commit 1b966f0).

The return pump shares a capacitor between VSS and VBB through PMOS transfer switches, and so
can't lift the well above ground. Each transfer switch sits in an n-well of its own that is
driven to VDD while its branch restores, so the idle switch stays off at every well level and
each rate moves the well by the same share of its level. The return pump also holds the zero
clamp, which pulls the well from -1.0 V to within 10 mV of ground in 189 to 195 ns (pump_ret
bench, CI run of commit 2941465). Two latches pass the enable only just after a falling clock
edge, so the pump starts with a whole pulse even against a running clock, and EN low clears
both at once. The enable gates the clock through a transmission gate in front of each drive,
and a hold device pulls the drive's pulse input low while the pump is stopped. A stop at any
phase of the clock thus ends the pulse under way through the one stack device that the clock
drives, and no faster than a clock edge ends a whole pulse. While the pump is stopped, and from
power-up, each restore and transfer gate is tied to ground by a thick NMOS in an isolated
p-well of its own. The ties open half a clock period ahead of the first pulse and close a few
nanoseconds after the stopped drives are high again, and a dummy NMOS on each gate gives back
the charge that the opening tie leaves on it. A stopped pump's transfer gates thus rest at
ground, and they reach VBB within the first cycles. Its junctions stay within 75.2 mV in the
pump bench, within 76.3 mV when EN stops it at twenty leads before falling and rising clock
edges, and within 75.5 mV after a supply ramp, at tt, ss_cold and ff_hot, at the five crossings
of signoff/crossings.toml and at the crossings of 1.71 and 1.89 V with -40 and 85 C for tt, ss
with high R and C and ff with low R and C (scratch runs of the pump, stop and power-up benches
on the circuit of commit 1b966f0, 2026-12-25). It has 87 MOSFETs and no kit cell.

Controller
----------

rtl/junwell_ctrl.sv holds the 9-bit ring counter, which saturates at 511, in the ring domain,
and the window timer, the state machine, the K synchroniser, the target multiply, the rule
table, the LOCK and LIMIT rules and the output registers in the REF domain.

The self-checking bench (bench/ctrl_bench.sv) runs the controller in Icarus around a
behavioural loop (bench/ctrl_loop.sv), in which the ring's rate follows the well and each pump
moves the well on each of its clock cycles. Monitors check on every REF period that one pump
at most runs, only inside the gate, at the rate of the rule table, and that LOCK, LIMIT, the
clamp and the target follow their rules.

.. list-table:: Controller bench cases (ctrl_bench, CI run)
   :header-rows: 1

   * - Case
     - What it checks
     - Checks
   * - normal_lock
     - PCODE, the clamp, the target and LOCK from zero bias
     - 27
   * - approach_from_below
     - the return pump from a well at -1.0 V, and LOCK
     - 18
   * - orbit
     - errors of -2, 0, +2, 0 and every table boundary, window by window
     - 86
   * - en_drop
     - EN falling in each of the 22 periods of ZERO and COUNT0
     - 183
   * - hold
     - refresh every 256 periods of hold over 2 ms, and resume
     - 27
   * - first_count_after_hold
     - the first refresh and resume counts see the ring's new rate
     - 17
   * - k_step
     - K changes at every phase of a window, through one-period glitches
     - 158
   * - k_zero
     - LIMIT after four far, still windows by the far rule, and no pump after it
     - 21
   * - dead_ring
     - counts of 0, 20 and 31 raise LIMIT, 32 passes
     - 31
   * - reset_mid_track
     - the clamp closes at once and the controller calibrates again
     - 26
   * - stop_short
     - a well whose floor stops the count 3, 5 and 7 counts short raises LIMIT, and 1 count
       short locks
     - 20
   * - return_stops
     - a return pump that moves nothing raises LIMIT by the stall rule
     - 14

The reset test (bench/ctrl_reset.sv) drives EN and K unknown during reset and checks all 19
output bits for unknown values and for their reset values, through power-up, a reset while
tracking and a 10 ns reset pulse.

flow/run.sh takes the controller through the kit's stock OpenROAD flow on sky130hd at the
slow corner ss_n40C_1v60 and the fast corner ff_n40C_1v95, which bound 1.71 to 1.89 V and -40
to 85 C. REF is constrained at 50 ns and the ring clock at 4.76 ns (210 MHz) at both corners,
with a 5% derate early and late. The gate enters the ring domain through two flops, and the
count is read two REF periods after it stops, so both crossings are bounded by a maximum delay.

.. list-table:: Routed controller (ctrl_flow, CI run of commit c179ea1)
   :header-rows: 1

   * - Figure
     - Value
   * - worst setup slack, slow corner (the 9-bit ring counter)
     - 0.422 ns
   * - worst hold slack, fast corner
     - 0.124 ns
   * - detailed-route violations
     - 0
   * - cells, with 330 taps
     - 1,548
   * - cell area
     - 12,526 um2
   * - power at the flow's default activity, ring clock at 210 MHz throughout
     - 0.418 mW slow, 0.626 mW fast

The flow's power figure assumes the ring clock runs at 210 MHz all the time. In use the ring
runs at 130 to 196 MHz and only while EN is high or a refresh runs, so this is a bound, not a
typical figure. It is not part of the power row, which covers the transistor-level circuit.

Unmet rows and known limits
---------------------------

signoff/pending lists every unmet row with its figure and reason, and doc/failures.rst gives
the attempts. The figures below come from the CI run of commit 1b966f0 on 2026-12-25.

- Some negative pump junctions still pass 100 mV with fast transistors. When the pump is first
  released from a well at 0 V, branch_b floats between its restore switch opening and its
  transfer switch closing, and both gate edges kick it above ground. The pump bench gives
  100.6 mV in its start from 0 V at ff_hot, and the power-up bench 101.1 and 108.7 mV after
  the 100 ns and 20 us ramps at ff_hot, at the same moment of the first release. The same
  release sets the junction rows of the lock and recover benches at ff_hot, 107.9 and
  107.1 mV, while they stay within 100 mV at tt and ss_cold. At a well of 0 V the
  branch's two rails coincide, so any kick forward-biases a junction. At the crossings of
  1.71 and 1.89 V with -40 and 85 C the power-up bench gave up to 111.0 mV with ff transistors
  and 103.2 mV with tt transistors at 1.89 V (scratch runs on commit 1b966f0, 2026-12-25). Every other
  junction row of the pump bench is met at every corner and crossing, the open-circuit run on
  a 1 pF well and the restart after 13 us stopped included, and no 1.8 V device of the pump
  holds more than 1.90 V for 5 ns.
- The return pump's deep steps at ss_cold_rc_low, slow transistors with low capacitors, fall
  to 0.971% at 50 MHz and to 0.999% at rate 111, against 1.0% (CI run of commit 1b966f0). The
  ties on its gates load them, and a transfer gate restarts from ground after a stop.
  Stronger coupling brought these steps back but lifted the slow step of the loop model at tt
  past its 2 counts, so the two rows stay listed. Every other step is met at every corner and
  crossing.
- The pump benches watch the junctions of the switches, their gates, plates, drives and
  level shifters, and the ties of both pumps with their drivers. In the negative pump they
  also watch the data nodes of its latch writers and the middle nodes of its clock gate and
  park release, and in the return pump the nodes of its clock gates, but not the other
  internal nodes of the ordering logic of either pump. Scratch runs of the return pump's stops
  at tt and at ff with 1.89 V, -40 C and low R and C on 2026-12-25 saw its delay outputs up
  to 221 mV above VDD and its latch nodes up to 197 mV above VDD for a fraction of a
  nanosecond. A probe of the negative pump at tt,
  ss_cold_rc_low and ff_hot on 2026-12-25 saw two PMOS stack nodes of its phase logic up to
  0.42 V above VDD and other nodes 0.09 to 0.27 V past a rail at the release and the clock
  edges. A row that watches every diffusion is not built yet.
- At the crossings of the specification's ranges the pump clock's rates leave their bands
  where the resistor corner is opposite to the MOS corner. The lock still settles within
  3.07 us at both of those crossings (make crossings-lock, 2026-12-23, doc/crossings.rst).
- The stretch rows miss the 15% tuning range at ff_hot (13.4%). Lock within 5 us is met.
- CI misses its run-time budget, and does not land within two hours on two cores. Held to
  two cores by taskset -c 0,1, the run of `.ci/run` on a clean clone of commit 0055885 on
  2026-12-26 took 175.0 minutes, against 75 and against CI's limit of 120, and its ngspice
  runs 324.4 minutes against 120. Its longest whole-circuit run, the hold at ff_hot, took
  26.8 minutes against 15. Its whole-circuit runs took 53.9 ngspice minutes for the three
  locks, 54.2 for the three recovers, 54.1 for the three holds and 24.1 for the agreement
  bench, against 31.1, 26.4, 31.2 and 15.2 in the two-core run of commit 2941465, which took
  98.1 minutes in all (doc/run_times.rst). The negative pump's bench, which holds neither the
  ring nor the return pump, took 50.0 minutes at its three corners and five crossings against
  30.6. The return pump's stop bench alone runs 9% longer with the clock gates than without
  them (scratch runs at tt, 2026-12-25), and the cause of the rest is not traced yet.
