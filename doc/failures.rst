Design failures
===============

Each entry is a failure met while designing junwell, with its cause and fix.
A figure names the run that showed it.

Replica ring
------------

Two-high stack too weak in body effect
   The first ring had 17 NAND stages with two minimum-length NMOS in series.
   The tuning bench at tt gave 180.6 MHz and a drop of 11.7% at -1.0 V, short
   of the 12% that the plan gives the ring. Cause: at minimum length the
   pull-down is far above threshold, so a threshold shift of the body moves
   its current little. Fix: thirteen stages with a three-high stack of
   0.35 um devices. The tuning bench then gave 162.7 MHz and 16.8% at tt,
   20.3% at ss_cold and 14.0% at ff_hot.

More counts per volt than the plan's loop budget
   The stacked ring gives about 24 counts per volt near lock (tuning bench,
   every corner), where the plan budgets 15. Each pump cycle therefore moves
   the count about 1.6 times further than the budget assumes. The ring was
   kept, because the drop meets the 15% stretch row at tt and ss_cold, and
   the lock benches of 2026-12-22 settle with a late error of 1, 0 and 1
   counts at tt, ss_cold and ff_hot. The loop model must still run this
   slope at the corner extremes.

Ring benches without the output wire
   The lock bench at tt latched PCODE = 128, while the tuning bench's
   f0 x 800 ns gave 130.2, 2.2 counts apart where 2 are allowed. Cause: the
   macro loads the ring output with a 3 fF wire estimate, and the tuning,
   mismatch and start-up benches left it out, so their ring ran 2% fast.
   Fix: those benches load the ring output as the macro does. The tuning
   bench at tt then gave 160.17 MHz, or 128.1 counts.

Pump clock
----------

Reference follower in triode
   A long pfet_01v8 diode with its source-gate voltage across a resistor
   needed 1.15 to 1.26 V, which left the follower in triode. The ring ran
   three times fast and 30% slower at ss_cold than at tt. Fix: a plain
   res_high_po resistor into an NMOS diode.

Legs ratioed by width
   Narrow legs shift their threshold by a different amount at each corner, so
   a leg of W = 0.6 against a diode of W = 3 gave -7% at tt, -25% at ss_cold
   and +12% at ff_hot. Fix: every leg is one identical unit device.

Mirror ratio slip
   The NMOS bias diode was drawn as wide as its starve device where a 2 to 1
   ratio had been meant, so the NMOS starve current was halved and rate 001
   ran at 10.5 MHz. Fix: each bias diode is sized exactly as its starve
   device.

Wire load on starved nodes
   Adding the 1 fF wire estimate to each starved node raised the frequency
   by about 20%, because the node's charge is shared into the output on each
   edge. Fix: the resistor was lengthened from 600 to 695 um to re-centre the
   rates. These nodes must keep capacitance near the estimate when drawn.

Resistor corner against the MOS corner
   The pump clock holds its rates at the three locked corners because the
   resistor moves with the MOS corner. With the resistor and capacitor corner
   opposite to the MOS corner it misses. Slow and cold MOS with low R and C
   gave 21.6, 40.4 and 57.5 MHz, over the +20% band at 001 and 011. Fast and
   hot MOS with high R and C gave 10.2, 22.5 and 36.3 MHz, below the 13 MHz
   floor. These crossings were run by hand outside CI and stay listed in
   signoff/pending.

Well junction
-------------

False microamperes from the kit's well diode
   The negative pump bench at tt settled at -0.96 V on a 1 pF well where
   -1.34 V was expected, and the figure moved from -0.87 to -1.47 V with the
   time step and integration method. A meter on each device showed 2 to 3 uA
   flowing out of the kit's pw2dn diode in a transient, and a lone diode with
   a 2 mV/ns ramp gave 3.8 uA where its 23 fF should pass 45 nA. Cause: the
   kit's model gives the diode a series resistance of 900e-12 ohm divided by
   the area, so ngspice makes an internal node behind about 1e-11 ohm, and the
   round-off across it is a current of microamperes. Fix: spice/well_junction.sp
   keeps the kit's pw2dn junction figures and corner parameters and drops the
   series resistance. The lone diode then passes 41 nA, as its capacitance
   predicts. The ring and both pumps use it.

Negative pump
-------------

Branch junctions forward-biased at the switch edges (three attempts)
   The pump's own row allows 100 mV of forward bias on any junction, start-up
   included. It is not met at tt or ss_cold.

   Attempt 1. Switches closed by their own gate capacitors, one short delay
   ahead of fast branch edges from kit-sized drivers. The pump bench at tt
   gave 350 mV. Cause: each branch edge pushed about 90 fC through a closed
   switch in a fraction of a nanosecond.

   Attempt 2. Long-channel drivers ramp each branch over most of a half
   period, so the closed switch carries about 15 uA, and small capacitors
   from the complementary control lines cancel the gate kicks. The pump bench
   at tt gave 209 mV. Cause: the branch still jumps when a switch opens,
   because fast gate edges inject channel charge into the floating branch.

   Attempt 3. Gate edges slowed to about a nanosecond by long-channel
   drivers, two kit delay cells between taps, and the cancelling capacitors
   driven from the slowed complementary gates. The pump bench gave 183 mV at
   tt, 248 mV at ss_cold and 95 mV at ff_hot, with the steady excursions at
   -0.45 V under 60 mV. Cause of the rest: at a well of 0 V the branch's two
   rails coincide, so a kick of either sign forward-biases one junction.
   With the clock gate of the next entry in place, the pump bench gave
   190 mV at tt, 248 mV at ss_cold and 87 mV at ff_hot, and the whole
   circuit 354, 252 and 188 mV (lock bench). Both rows stay pending with
   these figures.

Pump stopped in the middle of a branch ramp
   The first lock run at tt with the real pumps gave a forward bias of
   852 mV on a branch of the negative pump, where the pump bench had given
   190 mV. Cause: the controller drops dn_en and the rate at a window end,
   at any phase of the pump clock. The clock was gated by a plain AND, so a
   cut pulse shorter than a branch ramp reached the drivers, and the
   switches were released 0.8 ns after EN fell while the last ramp still
   ran. Fix: the kit's clock gate (dlclkp) passes only whole pulses, and the
   switches stay live for about 35 ns after EN falls. The pump bench gained a
   run that stops and restarts the pump at three clock phases. It gave
   115 mV there at tt.

Stop delay that also delayed the start
   The first stop delay used a long weak inverter in both directions. The
   pump bench at tt then gave steps of 0.4 to 0.6 mV a cycle, a tenth of the
   others, because the clock started long after EN rose. Fix: a short PMOS
   lets the delayed enable rise in a few nanoseconds, and only the long NMOS
   delays its fall. The steps returned to 5.7 to 8.0 mV a cycle.

Return pump
-----------

NMOS transfer switches lift the well above ground
   The first return pump used NMOS transfer switches with gates coupled up
   from VBB. From -20 mV it settled at +19.9 mV after 4 us at 50 MHz (pump
   bench, tt), and the step at -0.05 V was 1.88% against 1.6%. Cause: each
   cycle the channel electrons that an NMOS draws from the well are partly
   dumped into the branch capacitor and then to VSS, about 6 fC a cycle.
   Fix: PMOS transfer switches on an n-well at VSS, whose gates rest at VBB
   and are coupled below it. Their channel charge moves the well the other
   way. The pump bench then gave -2.2 mV at tt, -1.6 mV at ss_cold and -3.2 mV
   at ff_hot, with every step between 1.10 and 1.43%.

Bench held the well against the clamp
   The clamp run of the pump bench found no clamp action, because an earlier
   run had left the bench switch that holds the start level closed. Fix: the
   clamp run releases the well before the clamp closes. The clamp then brought
   -1.0 V within 10 mV of ground in 183 to 192 ns.

Controller co-simulation
------------------------

Time reversal in the Icarus shim
   The recover and hold benches at tt were voided by one line each, "Error:
   time reversal in Icarus Shim VPI", although ngspice ran to the end. Cause:
   when ngspice rejects a time step after the Verilog side has advanced, the
   shim reports every step back that is longer than one Verilog tick, and the
   tick was 1 ps. The rejected steps were 1.6 and 4.3 ps. Fix: the controller
   and its shell use a time precision of 100 ps. The controller acts only on
   edges of REF and of the ring, which are at least 6 ns apart. The lock
   bench at tt logged the same eleven window counts before and after the
   change.

Operating point at ss_cold
   The lock bench at ss_cold stopped before its first step. Gmin stepping,
   source stepping and the transient operating point all failed. Cause: at
   -40 C the junctions of the idle pump nodes (branches, coupled gates and
   share capacitors, each with every switch open) leak about 1e-20 A, so
   these nodes have no usable path to any other node. Fix: every run gives
   each node 1 Tohm to ground (rshunt in the [spice] options of
   signoff/junwell.toml). That adds under 2 pA at any node, against the
   10 nA leakage of the well.
