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
   The stacked schematic ring gave about 24 counts per volt near lock (tuning
   bench, every corner), where the plan budgets 15. The extracted ring gives
   18.9 to 21.8. Each pump cycle therefore moves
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

Drawn wiring much heavier than its estimate
   The first extracted ring ran at 137.6 MHz (110 counts) at tt in the tuning
   bench. Each drawn stage output carries 3.3 to 4.3 fF of wiring against the
   2 fF of the estimate, which also left out diffusion and coupling. Narrower
   pull-ups (W = 0.7 um) gave 136.9 MHz. Fix: the NMOS stack is 0.59 um wide
   in place of 0.42 um. NMOS of 0.60 um gave 161.9 MHz (129.5 counts), just
   outside 1.5 counts, and 0.59 um gave 160.72 MHz (128.6 counts). The
   schematic without wire estimates now runs 30% fast (208.7 MHz at tt), so
   only the extracted ring stands for the macro.

Local interconnect short of the gate contacts
   The first DRC run of the drawn ring failed li.5, with 34 errors in
   KLayout's deck and 68 in Magic's rules. The local interconnect pads were
   exactly as wide as the poly contacts. Fix: each pad reaches 0.08 um past
   its contact on one side in each direction. DRC was then clean in both.

Taps bare at the row ends
   The ring of commit 4f6fbe7 passed signoff/ring.toml, yet the kit's rules
   nsd.5a and psd.5a (implant enclosure of diffusion and tap, 0.125 um) failed
   at eight places, the ends of the n-tap and p-tap of both rows. Cause: each
   stage draws its taps and their implants to its own edge, so where a row
   ends the implant stops flush with the tap, and the decks that signoff runs
   do not check this rule. Fix: the top cell carries both implants 0.125 um
   past each row end, and layout/check_implants.py, run by `make layout`,
   checks the enclosure. It found the eight misses on the old layout and none
   on the new one, where signoff/ring.toml still passes whole (CI run of
   commit 0055885 on 2026-12-26).

Ring rows counted as schematic through the buffer
   The first signoff/ring.toml ran its rows through the tuning bench, whose
   buffer stays schematic, so signoff judged the extracted ring's figures as
   met on the schematic only. Fix: the ring's own row runs bench/ring_drop.sp,
   where a kit inverter loads the ring as the buffer's first stage does.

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
   hot MOS with high R and C gave 10.6, 23.7 and 38.2 MHz, below the 13 MHz
   floor (make crossings on the committed design of 2026-12-22). Three
   attempts followed.

   1. A resistor in series with a PMOS diode as the reference gave only 0.16
      to 0.33 of the current needed at ss_cold, against the 0.79 to 1.42 that
      the corners need.
   2. Runs with an ideal bias current showed that the starved ring alone gives
      24.0 MHz at ss_cold and 13.6 MHz at ff_hot for the same 2 uA, so a
      reference must track the ring's own delay. The res_high_po sheet spread
      (+-14%) and its temperature coefficient give an effective resistance
      range of 1.42 to 1, wider than the 1.385 to 1 of the rate-001 band, and
      the MIM's spread of +-13 to 15% on a 10 um plate is no tighter.
   3. Longer mirror diodes moved the corner profile strongly (tt 19.3 MHz
      against ss_cold 14.0 MHz, and ss_cold 11.0 MHz once re-centred at tt),
      so they were not kept.

   The misses stay rows of signoff/crossings.toml and are listed in
   signoff/pending with their figures. A reference that follows the starved
   ring's delay is the next step.

High phase longer than the low phase
   The starved ring's tap gave a high phase of 61 to 68% of the period at
   ss_cold and ff_hot. At rate 111 at tt the low phase was 5.9 ns, shorter
   than a branch ramp of the negative pump, which then reached 290 mV above
   ground (pump_neg bench at tt). Fix: the ring runs at twice the output rate
   into a kit toggle flop, so each output phase is one whole ring period. The
   duty cycle is now 49.7 to 50.1% at every corner and crossing.

Divider powered up high
   The first divider, a kit flip-flop, rested high after power-up and gave
   one output edge at rate 000 (idle_edges = 1 at tt). Fix: the divider is
   reset about 400 ns after rate0 falls, through a 167 fF MIM discharged at
   about 0.4 uA. The hand-built divider that replaced the kit flip-flop keeps
   that clear node, which now holds the divider's output high as a static
   level while the clock is stopped, and at power-up too.

First periods short after enable
   With the divider, the first periods after enable ran 16% short at tt,
   because the ring's first edges kicked both starve gates by about 7 mV for
   some 50 ns. Fix: a 460 fF MIM holds each starve gate.

Runts when the rate falls mid-edge
   Gating the ring with rate0 or the output alone left partial edges on the
   tap, which clocked the divider into runts of 28.6% of a high phase at
   ff_hot_low_supply and 70.9% at sf. Fix: rate0 is sampled as the output
   falls, and the ring runs while rate0, that sample or the output is high.
   It is therefore gated only just after an edge that left the output low.
   The shortest last pulse is now 97.7% or more of a settled high phase. The
   hand-built stop order keeps the same rule with a static latch that is set
   while rate0 is high and cleared while the output is high, and gives 99.2%
   or more at tt, ss_cold and ff_hot and 95.7% or more at the crossings
   (pump_clk bench, 2026-12-23).

Rates compressed at ss_cold
   With minimum inner devices the divided clock gave 25.9 MHz at 011 and
   36.7 MHz at 111 at ss_cold, because the inner devices' own delay grew
   beside the starved edge at the fast rate. Fix: the inner devices are
   0.84 um wide. A three-stage starved ring settled at mid-rail and was not
   used.

Power and mismatch of the divided clock
   The divided clock drew 60 uW at ff_hot with bias diodes of the starve
   devices' size. Halving the diodes gave 54.5 uW, still over the 50 uW row,
   and doubled the spread of rate 001 in the 30-sample mismatch run at tt
   from 8.7% to 13.9% sigma/mean. Diodes of the same size fed at twice the
   current gave 75.6 uW at ff_hot and ran 37% fast at tt. Diodes of four
   times the area at the same W/L gave 8.75% but ran 25% fast, and once
   re-centred fell to 11.0 MHz at ss_cold. The kept design makes the
   reference diode and the three legs four times larger in area, which gives
   11.6% at rate 001 in CI at the same corners, and the power row stays listed at
   55.1 uW at ff_hot. The committed design before the divider gave 9.1%.

   The kit flip-flops, the sampling flop and the or3 then gave way to a
   hand-built single-phase divider and a static stop latch, 27 MOSFETs in
   place of 78, and the block fell from 113 to 64 MOSFETs. The first cut
   kept the three legs equal and ran 3% above the kit version, with
   51.0 uW and 59.9 MHz at rate 111 at ff_hot (pump_clk bench, 2026-12-23).
   Cause: power follows the rate, and the bias alone draws 16.4 uW at ff_hot.
   Fix: the third leg is three quarters of a unit (L = 5.3 um), which gave
   47.4 uW and 54.6 MHz. That left rate 011 at sf at 39.8 MHz, over its
   39.6 MHz bound, so the resistor was lengthened from 1060 to 1085 um. The
   clock now takes 46.4 uW at ff_hot, and rate 001 spreads by 11.35%
   sigma/mean over the 30 fixed-seed samples at tt. At the crossing
   ff_hot_rc_high_low_supply rate 111 falls to 37.95 MHz, below its 40 MHz
   floor, a new miss of the resistor-corner cause above.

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

Switches released before the last ramp ended
   At rate 001 the pump clock's last high phase lasted up to about 30 ns
   after EN fell, while the switches were released 32 to 37 ns after it. At
   ff_hot, with EN 0.3 ns after a clock rise, branch_a went 530 mV below VBB
   (a run of the pumps alone with the real pump clock). Fix: the stop delay
   now starts when the pump's own phase chain goes quiet (a NOR of EN and two
   taps of the chain), not when EN falls. The pump bench stops the pump at
   rate 001 at six phases of the real clock (fwd_stop_mv), 89 and 84 mV at tt
   and ff_hot.

Stopped pump left below a rising well
   When the pump stopped, branch_a, gate_na and gate_nb floated at the well
   level of that moment. A later rise of VBB left them below it, and a stop
   at -1.0 V followed by a rise with a 1.5 us time constant gave 684 mV at tt
   (pump bench, fwd_parked_mv, before the fix). Fix: a static level shifter
   (VBB to VDD, as in the return pump's clamp) drives three weak park NMOS of
   about 100 kohm that tie these nodes to VBB while the pump is stopped. The
   same run gives 28 to 54 mV. Branch_b is not parked, because parking it
   raised the start-up figure at ff_hot from 98 to 118 mV.

Restart from the parked state
   After parking, the first clock pulse of a restart closed branch_a's
   transfer switch while branch_a sat on the well, and the branch went 187 to
   275 mV below VBB at ss_cold. Fix: a kit flip-flop keeps branch_a's
   transfer switch open until the first clock pulse after a start.

Clock pulses through the stopped clock gate
   With a 500 ps largest time step, ngspice passed pulses through the kit's
   clock gate while its enable was low, and the gated pump kicked branch_b
   by 516 mV. Fix: the pump bench runs with a 100 ps largest time step, as
   the whole-circuit benches do.

Branch_b at ss_cold in steady pumping
   At ss_cold in steady pumping at -0.45 V with the real pump clock at rate
   111, branch_b goes 197 mV below VBB (pump bench, fwd_steady_mv, after the
   clock selector of the bench became a kit multiplexer). A run of
   the original pump at that corner traced the edge. As the clock falls,
   transfer switch nb opens with a kick of about 80 mV, and restore switch pb
   closes. While gate_pb falls from -0.5 to -1.27 V, branch_b drops from
   -0.39 to -0.63 V against a VBB of -0.47 V, because the switch conducts only
   near -1.2 V at ss and -40 C. Branch_b floats with its flying capacitor,
   whose slow driver does not hold the bottom plate, so the kick lands on
   about 15 fF. The 3 fF cancel capacitor's edge arrives about 0.3 ns late.
   Cancel capacitors of 5.8 fF brought steady pumping to 75 to 81 mV at every
   corner, but raised the start-up figure to 192 to 207 mV at ff_hot and
   435 mV at ss_cold, so the 2.9 fF capacitors stay. The stop and the -1.0 V
   runs (fwd_stop_mv, fwd_deep_mv) meet the same edge. The rows stay listed.

Rebuild of the negative pump on a changed structure
   The three attempts above kept one structure. The rebuild changed it where
   a cause was structural, and replaced the 124 MOSFETs of kit cells that
   ordered the switches by hand-written latches and gates, 89 MOSFETs in
   all. Each flying capacitor (45 fF) is ramped by weak long devices, and
   strong stacks hold its bottom plate at its rail from each clock edge
   until the next ramp starts, so a switch edge lands on the whole flying
   capacitor and not on about 15 fF of floating branch. The restore switch
   is a thin-oxide pfet_01v8 of W = 4 um, which conducts 7.3 uA/um with its
   gate at -1.4 V at ss and -40 C against 1.5 uA/um for the thick device
   (a DC run of 2026-12-23). None of its terminals differ by more than the
   well depth, which the open-circuit row keeps above -1.8 V, so the rule of
   thick oxide above 1.8 V holds. Two latches with weak keepers pass only
   whole clock pulses, a cross-coupled NOR pair with delay inverters sets
   the gaps, and a slow settle node parks the pump about 100 ns after its
   last pulse. The pump bench of 2026-12-23 with the pump clock before its
   rebuild then gave 85, 76 and 92 mV in steady pumping, 85, 77 and 92 mV at
   the stop, 84, 74 and 92 mV at -1.0 V and 76, 68 and 28 mV parked, at tt,
   ss_cold and ff_hot, all under 100 mV.

   These attempts failed on the way, each in a run of the pump bench at tt
   or ss_cold on 2026-12-23.

   1. The start of transfer switch a waited for the park switches to open,
      through the level shifter, which takes about 7 ns at VBB = 0. The first
      pulse was cut and branch_a went 474 mV below VBB. Fix: the latched
      enable releases the park switches, and a second latch delays the first
      pulse by a low phase.
   2. A pump of 62 MOSFETs rested in phase 0 with its switches live and no
      park. The coupled gates have no DC level, so the first pulse after
      power-up put gate_pa at +842 mV and gate_nb 793 mV below VBB. Fix: the
      stopped pump rests with every switch open.
   3. Park switches keyed from the settle node closed before the switches
      opened, and gate_nb went 634 mV below VBB. Fix: they are keyed from
      park_n.
   4. The park edge lifted park_gate_n 252 mV above VDD through the gate
      overlap of the shifter PMOS. Fix: 32 fF MIMs on both shifter outputs
      and a slow closing edge.
   5. The shifter fought the latch at ss_cold and -1.0 V, and gate_na went
      830 mV below VBB. Fix: shifter PMOS of W = 4 um, released from the
      latched enable.
   6. A wider NMOS in the second delay inverter raised its undershoot to
      115 mV. Fix: 8 fF MIMs on both ramp controls.
   7. A shifter PMOS of W = 1 um with a longer NMOS slowed the release at
      VBB = 0, and gate_na went 172 mV below VBB. Reverted.
   8. Ramps over about 5 ns were not complete at the next edge, and the snap
      kicked the branches. Fix: shorter delay stages and faster ramps.

   Three figures still miss, all from the CI run of commit 885e0cd on
   2026-12-23 with the rebuilt pump clock. In the open-circuit run on a 1 pF
   well, branch_a, parked at ground, dumps about 45 fC into the well at its
   first transfer, so VBB jumps about 45 mV and the n+ nodes parked on the
   well are left up to 162.7 mV below it at tt (fwd_mv, 155.6 mV at ff_hot).
   On the 20 pF well of the specification the same charge moves VBB by
   about 2 mV. The start from 0 V gives 114.5 mV at ff_hot, and after 13 us
   stopped the restart gives 120.4 mV at ff_hot (fwd_resume_mv), 128.9 mV
   once the bench's return pump clock load was corrected (see "Return pump
   clock load in the pump bench"). The nodes
   behind the two ff_hot figures are not traced yet. In the whole circuit at
   ff_hot the park shifter's output park_gate rises 126.1 mV above VDD as the
   pump parks after a window (lock bench), against the 32 fF hold capacitors
   of attempt 4. Larger ones slow the release that must end a low phase
   ahead of the first pulse (attempts 1 and 7), so they were not tried. The
   rows stay listed.

Kick of the park shifter on release
   The whole circuit at ff_hot lifts park_gate 126 mV above VDD at 3.22 us
   (lock bench). A lock deck at ff_hot run to 3.4 us on 2026-12-24 with the
   shifter's nodes saved shows that it happens as the pump is released for
   a window, not as it parks. park_switch_n rises from 0 to 1.89 V in about
   0.5 ns, and park_gate, held at VDD by the shifter PMOS whose gate that
   is, jumps to 2.004 V before the weak NMOS pulls it down. The rising edge
   comes from a thin PMOS of minimum size, while the falling edge already
   has a long NMOS for this reason, so the turn-off of the shifter PMOS
   couples its overlap and channel charge into the 34 fF of the node. The
   cure to try is a slow rising edge as well, which lets the PMOS carry the
   coupled charge back to VDD while it still conducts, checked against the
   release timing of attempts 1 and 7.

   Fix: the PMOS that raises park_switch_n is now as long as the NMOS that
   lowers it (L = 1 um). The same lock deck at ff_hot to 3.4 us on
   2026-12-24 gave 126.1 mV on park_gate with L = 0.15 um, 106.5 mV with
   L = 0.5 um and 47.8 mV with L = 1 um. The worst node of that deck is then
   branch_b, 107.6 mV above ground at 1.42 us, as the pump is first released
   from VBB = 0, which the shorter PMOS had hidden (106.5 mV there before).
   That is the structural cause of a well at 0 V, where the branch's two
   rails coincide, so lock_junctions and recover_junctions stay listed.
   The CI run of commit 2941465, with the later changes below as well, gave
   108.5 mV for the lock and 108.6 mV for the recover bench at ff_hot, both
   from branch_b above ground at 1.48 us.

Parked branch lifted by a rising well
   The recover bench at ss_cold gave 100.2 mV in the CI run of commit
   4eb91cc, whose changes the history holds as commit 4585a63, from
   branch_a of the negative pump 100.2 mV above ground at 5.96 us, while
   the return pump lifted the well. The parked pump left
   branch_a floating at ground on its flying capacitor, and the rising well
   pulled it up through the junction and overlap of its transfer switch.
   Fix: a fourth weak park NMOS in the well, keyed like the others, ties
   branch_a to VSS while the pump is parked and is off with its gate at VBB
   while the pump runs. The recover bench at ss_cold on 2026-12-24 then gave
   85.1 mV, from branch_b at the first release from VBB = 0 (1.45 us).

Open-circuit start that the bench left to the solver
   The open-circuit run on a 1 pF well gave 172.8, 100.4 and 142.2 mV at
   sf, fs and ff_hot_low_supply in the CI run of commit 381becb, and 92.3,
   163.2 and 91.2 mV in the CI run of commit 4eb91cc, whose only change to
   the pump bench is an isolated pacing node held at 0 V in that run. The
   high figures come from the first transfer at about 125 ns, the low ones
   from a later event. The cause lay in the pump, not in the bench. The arm
   latch was reset only by a high clock phase, and the pump clock stops
   low, so with EN low its state rested on the operating point, and so did
   whether the first pulse came one phase early. Fix: EN low resets the arm
   latch at once through a small PMOS. Every run then starts from the reset
   state, and the open-circuit run gave 162.8, 177.4 and 155.9 mV at tt,
   ss_cold and ff_hot and 142.3 to 169.1 mV at the five crossings (pump
   bench, 2026-12-24), now the same on every run.

Release of the park shifter on a small well
   A deck of that open-circuit run at tt, run to 300 ns on 2026-12-24 with
   the shifter's currents saved, traced the 162.8 mV. As the pump is
   released, VBB on the 1 pF well rises from -1.000 to -0.821 V before any
   switch moves, and gate_na, gate_nb and branch_b, which the 100 kohm park
   switches hold at VBB, lag it and are let go as park_gate falls, up to
   163 mV below the well. The shifter puts about 180 fC into the well. Its
   NMOS discharges park_gate, with the 32 fF hold capacitor to VSS, into
   VBB (about 90 fC), and while park_gate_n rises its NMOS still conducts
   from VDD into VBB (73 fC). Three changes were tried in the same deck.

   1. The hold capacitor of park_gate returned to VBB, so that its charge
      circulates through the shifter NMOS and not into the well. The well
      then rose 93 mV and the worst node was 103.9 mV below it.
   2. Break-before-make inputs for the shifter, from two cross-coupled NAND
      gates, so that the PMOS on park_gate turns off before the other side
      turns on. The figure stayed at 103.9 mV, because the charge comes from
      the other side's NMOS, so it was dropped.
   3. The capacitor of the first change and park switches of L = 1 um in
      place of 2 um, about 50 kohm, which follow the step until they open.
      The first 300 ns gave 82.6 mV, and 50.5 mV with L = 0.5 um.

   The third is kept. With it the pump bench on 2026-12-24 met every
   junction row at tt and ss_cold and at the five crossings. Its start-up
   and open-circuit figure (fwd_mv) was 95.1 and 86.2 mV at tt and ss_cold
   and 81.6 to 91.4 mV at the crossings, the restart after 13 us 76.7 to
   96.5 mV at the three corners and 79.4 to 92.3 mV at the crossings, and the
   parked pump 7.4 to 15.0 mV. At ff_hot the start from 0 V still gives 103.0 mV
   at 137 ns, where branch_b floats at VBB = 0 between its restore switch
   opening and its transfer switch closing, and both gate edges kick it up.
   That is the structural cause of a well at 0 V, where the branch's two
   rails coincide, and pump_neg_junctions stays listed at ff_hot.

   The charge of the hold capacitor did not go away. It now enters the well
   as the pump parks, when park_gate is charged from VDD against VBB. The
   pumps alone at ff_hot (make hold-phase, 2026-12-24) then moved the well
   by 11.7 to 16.5 mV in 10 us, against 7.9 to 11.1 mV on 2026-12-23, and a
   scratch run of the first stop phase showed the park step, 8.8 mV within
   10 ns on the 20 pF well. The hold row stays met. The same scratch decks
   with the other hold capacitor, on park_gate_n, also returned to VBB gave
   a park step of 5.8 mV and 82.9 mV in the first 300 ns of the
   open-circuit run, so that is the next step. It was not made, because
   the CI run of commit 2941465 was already under way.

Restore gates lifted by a supply ramp
   After a supply ramp from 0 V the idle pump's restore gates gate_pa and
   gate_pb sat 0.51 to 0.57 V above ground (a run of both pumps and the pump
   clock at tt with a 100 ns ramp and no operating point, 2026-12-24), and
   the p+ drain of each restore pair's PMOS, in its n-well on VSS, stayed
   forward-biased until the pump's first pulses. Cause: each gate is coupled
   from a driver that rests high while the pump is stopped, so the ramp
   lifts both gates together, and the cross-coupled pair only pulls a gate up
   to ground. Every bench started from an operating point with the supply
   up, where these gates solve to 0 V. Fix: each restore gate sits in an
   isolated p-well of its own with a thin NMOS tie to VSS. The tie's gate is
   pulled to VDD while the pump is parked and follows the restore gate
   through a thick NMOS once the park switches release, so it stays off at
   any depth of the gate's swing.

   The ties cost the pump 1.3 uW at ff_hot, 0.77 uW of it in their wells
   (60.59 uW against the power row's 60 uW, pump_neg bench, 2026-12-24).
   The settle PMOS went from W = 2 to 0.84 um, which still charges the park
   timer within about two nanoseconds, and the flying capacitors from 45 to
   44 fF, which gave 59.88 uW with the step at -0.45 V at 4.68 mV. Two steps
   failed on the way. Latch writers of W = 0.42 um saved 0.19 uW but could
   not overpower the keepers at ss_cold after a ramp, so the pump never
   parked and its gates sat at 0.49 V at EN. Tie gates moved by the park
   switch's own inverter were kicked past VDD and below their restore gates
   at ss_cold, 108 to 117 mV at the stop and restart. A slow inverter of
   its own (L = 3 and 8 um) and ties of L = 0.5 um fixed that. The pump bench
   of 2026-12-24 then met every row at tt and ss_cold and every row but the
   start from 0 V at ff_hot. The power-up bench gave 84 to 98 mV at tt and
   ss_cold and 98.6 and 108.7 mV after the 100 ns and 20 us ramps at ff_hot,
   where branch_b rises above ground as the pump is first released from
   VBB = 0, the cause already listed for the start from 0 V.

Release node floating past VDD
   The node between the two series PMOS of the park release, release_top,
   floated whenever both were off. As the pump was released the long
   PMOS on park_n turned off last, and its channel charge lifted the node
   0.6 V above VDD, where only its junction to the n-well held it. The
   thin PMOS beside it then held 2.36 V from drain to source while the pump
   ran, against the kit's 1.95 V, and the junction was forward-biased by
   601 mV (the pump bench with its new device row on the earlier circuit,
   tt, 2026-12-25). No bench watched a device's terminal voltages or a node
   of the ordering logic. Fix: an inverter of the latched enable drives the
   node, and a long PMOS passes it to the park switches. The inverter's
   output first overshot VDD by 127 mV at the fast enable edge, where the
   inverter's PMOS was the long one (L = 1 um) and its channel charge
   landed on the node. 8 fF on the node brought that to about 50 mV at tt,
   but 111 mV stayed at ss_cold_rc_low at a restart before the park. The
   inverter's PMOS is now short and the PMOS that passes the node has
   L = 2 um, which keeps the slow close, and the node stays within 60 mV of
   VDD at tt, ss_cold_rc_low and ff_hot (scratch runs of the pump bench,
   2026-12-25). The pump bench now watches the node at both rails and has a
   row for the largest voltage that a 1.8 V device holds for 5 ns or more.

Latch and clock-gate nodes floating past a rail
   With the release mended, the new device row found three more floating
   nodes, all in series stacks of the latch writers and the clock gate. A
   clocked inverter's stack node floats between writes, and its clock edge
   kicks it past a rail, where it stays until the next write. xarm_ne held
   2.07 V, xwrite_ne 2.05 V and xwrite_pe 1.99 V, and xgated_pe 1.99 V
   while the clock ran on for the return pump with the pump stopped (pump
   bench, tt, 2026-12-25). Capacitors of 32 fF on the stack nodes were
   tried first. The node of the arm writer rested at ground while EN was
   low, and when EN rose its charge flowed into the arm latch and armed it
   with no clock, so the pump released 14 ns early. Fix: each latch writer
   is an inverter and a transmission gate, so its middle node is always
   driven, and an inverter of the enable drives the clock gate's middle
   node as in the release. The writers' data nodes then overshot the rails
   by 121 to 143 mV at the fast EN edge, and 8 fF on each brought them
   within the junction row. The pump bench of 2026-12-25 gives 1.81, 1.72
   and 1.90 V at tt, ss_cold and ff_hot on its device row, held by the park
   inverter at VDD, and meets every row at tt and ss_cold and every row but
   the start from 0 V at ff_hot (100.6 mV).

Tie driver pushed below ground at each release
   The inverter that drives the restore-gate ties, xrun_p and xrun_n with
   L = 3 and 8 um, pushed its output run 0.84 V below ground for a few
   nanoseconds at each release (pump bench, tt, 2026-12-25). The large
   channel of xrun_n, on as the park switch fell, emptied onto run, whose
   only other load was four small thick gates. Short switches with long
   always-on devices in series were tried next, the switches at the rails.
   When the NMOS switch closed at park, the long NMOS's channel filled from
   run and lifted it 0.45 V above VDD. Fix: the short switches sit at run
   and the long always-on devices at the rails, whose middle nodes then
   stay at their rails, and 32 fF on run takes the kick of the tie switches,
   whose channels follow the restore gates. Run and both middle nodes now
   stay within 40 mV of their rails at tt, ss_cold_rc_low and ff_hot, and
   run rises 2.0, 3.5 and 1.3 ns after the release at tt, ss_cold and
   ff_hot, against 10.9 ns to the first pulse (scratch runs of the pump
   bench, 2026-12-25). The pump bench watches run and both middle nodes.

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

Deep step of the return pump at slow, cold, low capacitance
   At the crossing ss_cold_rc_low (ss, 1.71 V, -40 C, low R and C) the step
   at -1.0 V was 0.924% a cycle against the row's 1.0% (make crossings on
   the committed design of 2026-12-22). A probe of the same run showed the
   cause. The share capacitor was restored only to -136 mV within the half
   period, because the PMOS restore switch (W = 2 um, gate coupled to
   -1.41 V) has about 0.25 V of overdrive at ss and -40 C. Three attempts
   were run at that crossing, with the bench's 50 MHz clock.

   1. Wider transfer switches (W = 3 um) with 40 fF coupling. The deep step
      stayed at 0.930%, so the transfer side is not the cause.
   2. Restore switches of W = 4 um with 32 fF coupling. The deep step rose to
      1.11%, but the well rose to +4.2 to +7.3 mV from -20 mV at every
      corner and crossing, and the step at -0.05 V reached 1.64% at ss_cold.
      The restore gate's rising edge kicks the share node up through the
      overlap capacitance, and that charge goes into the well.
   3. Restore switches of W = 3 um with a slower rising gate (drive PMOS of
      L = 1.5 um). The deep step was 1.09%, and the well still rose to +1.3
      to +2.4 mV.

   Each attempt traded the row that keeps the well below ground against the
   deep step, so the committed sizes stay. The case is a row of
   signoff/crossings.toml. The rebuilt return pump below meets it, with
   restore switches of W = 3 um whose gates are coupled through 50 fF: 1.125%
   at ss_cold_rc_low (pump_ret bench, 2026-12-23).

Rebuild of the return pump
   The ordering logic of kit gates and delay cells (40 MOSFETs) gave way to
   two cross-coupled three-input NAND drives with delay inverters, 37
   MOSFETs in the whole block. EN low holds both drives high, so the stopped
   pump holds no state. Each transfer PMOS sits in an n-well of its own,
   driven to VDD while its branch restores and to VSS before it shares, so
   the idle switch is off at every well level. At ff_hot and -1.0 V the step
   is now 1.217% at rate 001 and 1.187% at rate 111 (pump_ret bench,
   2026-12-23), where it was 2.05% and 1.26%. Every step at rates 001, 011
   and 111, at -0.05 and -1.0 V, lies between 1.017 and 1.582% at the three
   corners and the five crossings in the same runs, which used the pump
   clock before its rebuild. These attempts failed on the way.

   1. The transfer n-well on the other branch's drive sat at VDD while the
      pump was stopped. Right after EN rose the share nodes sat at +207 mV
      (tt). Fix: the n-well follows the complement of its own restore drive,
      so it rests at VSS.
   2. A slow inverter (L = 4 um NMOS and 18 fF) that set the gap also drove
      the n-well. Its gate coupled the n-well 264 mV below ground, and the
      gap left 5 of 10 ns to share, 0.950% deep at ss_cold_rc_low. Fix: a
      short inverter drives the n-well and an L = 1 um PMOS sets the gap.
   3. A small EN PMOS (W = 0.42 um) held the stopped drive too weakly against
      the running clock, 103 mV before EN at ff_hot. Fix: W = 1.26 um, with
      EN through a resistor.
   4. With EN at the bottom of the NMOS stack the drive fell 150 mV below
      ground at the clock's falling edge (ff_hot). Fix: the clock NMOS sits
      at the bottom.
   5. A 20 kohm EN filter still let the EN edge lift gate_pa 162 mV above
      ground at fs. Fix: 140 kohm of res_high_po.
   6. A fast clock inverter (L = 0.15 um) took drive_pb 109 mV below ground
      at the first clock rise (ff_hot). Fix: L = 0.5 um.
   7. The overlap figure first read 0 at every corner, because the kit's
      drain current is a magnitude in both directions. Fix: the current's
      direction is taken from the terminal voltages.
   8. The first bench took 3 min 46 s at tt. Fix: shorter runs, no real-clock
      run at -0.45 V, and a 200 ps largest step in the 4 us run, where the
      pump and its clock run throughout.

Kick of the clamp's level shifter
   The first whole-circuit lock with the rebuilt pumps watched the clamp
   shifter's outputs against VDD too, and found clamp_gate 391 mV above VDD
   at 1.37 us, as the clamp opened after calibration (lock bench at tt,
   2026-12-23). Cause: clamp_n rises fast, and the overlap of the shifter
   PMOS kicks clamp_gate up before the weak NMOS pulls it down. The pump
   bench did not see it, because it watched from 100 ns on and the clamp
   opened at 30 ns. Fix: 32 fF MIMs on both shifter outputs, as in the
   negative pump. The pump bench's clamp run now watches the shifter as the
   clamp opens and closes (fwd_clamp_mv). That gave 84.4 mV at tt and
   109.5 mV at ff_hot (CI run of commit 76ddb46), so the MIMs were raised to
   70 fF, which gave 39.6 mV at tt and 51.0 mV at ff_hot with the clamp
   still at 190 to 195 ns (pump_ret bench, 2026-12-23).

Start of the return pump against a running clock
   With the rebuilt pump clock the return pump bench gave 110.4 mV at tt
   (fwd_mv), where it had given 74 mV with the pump clock before its
   rebuild. gate_pb and gate_ta rise 110 and 107 mV above ground 2 ns after
   EN rises at rate 111, while the clock already runs (a probe run of the
   bench's rate-111 start at tt, 2026-12-23). EN lands in a phase that cuts
   the first drive pulse short. A probe of 2026-12-24 traced it. The EN
   filter's 3.5 ns ramp is only about 0.9 V when the clock falls, so drive
   b's NMOS stack pulls weakly while its EN PMOS still conducts, and the
   rising clock_n kicks drive_pb to 1.917 V, which couples into gate_pb and
   gate_ta while gate_pb floats.

   Fix: the filter gave way to two latches, as in the negative pump. The
   arm latch is written while the clock is high and cleared at once by EN
   low, and the enable latch is written while the clock is low, so the
   enable changes only just after a falling edge and is settled before the
   rising edge that starts drive a. Its slow rise (L = 1 um PMOS, 3 to 5 ns)
   starts the first pulse of drive b. The first cut had a fast output edge
   and gave 107.8 mV at tt, because the enable's own 0.2 ns rise kicked
   drive_pb to 1.954 V. With the slow rise the pump bench on 2026-12-24 gave
   67.5, 70.1 and 67.2 mV at tt, ss_cold and ff_hot and 62.9 to 74.0 mV at
   the five crossings, with every step between 1.016 and 1.576% and the
   clamp in 175 to 220 ns. The pump now starts half a clock later, so the
   bench reads each step from one cycle later. The first whole cycle steps
   up to 14% more than the later ones in the old and the new block alike.
   The block has 54 MOSFETs in place of 37 and no resistor.

   EN falling while the clock is low still ends that pulse of drive b
   early, because with the clock at rest no level can tell that case from a
   stopped pump. Scratch runs that stopped the pump at six phases at
   -0.5 V gave at most 79 mV (ff_hot), with drive_pb at -71 mV.

Coupled gates lifted by a supply ramp (three attempts)
   After a supply ramp from 0 V the idle return pump's restore and transfer
   gates sat 0.65 to 0.74 V above ground, and a K = 60 lock never runs this
   pump, so the p+ nodes on those gates, in n-wells on VSS, stay
   forward-biased through the whole run (a run of both pumps and the pump
   clock at tt with a 100 ns ramp, 2026-12-24). The cause is the negative
   pump's: every gate is coupled from a drive that rests high while the pump
   is stopped. The fix of the negative pump was carried over, with the ties
   released by a flip-flop of the enable a whole high phase ahead of the
   first pulse. These attempts were run in scratch runs of the block and its
   bench between 2026-12-24 and 2026-12-25.

   1. A thick NMOS tie from each transfer gate to VBB, its rest level while
      the pump runs. The tie's n+ source on VBB is a new junction under a
      gate that rises above VBB at every clock edge, and the tie's release
      left 108, 142 and 89 mV above VBB at tt, ff_hot and ss_cold. Held at
      VBB, the idle transfer switch also let 2.4 and 3.9 uA into a well at
      -1.0 V at tt and ss_cold.
   2. A thin tie from each transfer gate to the restore gate of its own
      drive. The two gates swing by different amounts, and the transfer gate
      rose 96 to 114 mV above the restore gate at the first pulse.
   3. A thick tie to ground, whose gate rests one threshold up on a diode fed
      by a long PMOS, 39 fF of coupling and wider cross-coupled PMOS. Every
      row of the block held at tt, ss_cold and ff_hot, but at ss_cold_rc_low
      the steps fell to 0.61 to 0.97% against 1.0%, because a gate that
      restarts from ground reaches VBB by under 0.2 V a half cycle there.
      On the way, a long limiting PMOS gated by the switched n-well slowed
      that n-well, and the well rose 4.4 to 5.2 mV above ground at ff_hot.

   The restore gates alone, with thin ties, then met every row at the three
   corners, but at ss_cold_rc_low the ties' wells and gates cut four steps to
   0.87 to 0.97%, where the same block without the ties gave 1.00% and up,
   since the restore switch has about 0.25 V of overdrive there. Coupling of 58 fF brought the deep steps
   back but left the shallow ones at 0.96 to 0.99%. The return pump was left
   as it was, and its power-up row stayed listed, until the ties below.

Ties on the return pump's coupled gates
   Each restore and transfer gate of the return pump is now tied to ground
   while the pump is stopped by a thick NMOS in an isolated p-well of its
   own, whose gate sits at VDD while the pump is stopped and follows the
   coupled gate while it runs, as in the negative pump. The arm latch
   releases the ties a half clock period ahead of the first pulse. These
   attempts were run in scratch runs of the power-up bench with its 100 ns
   ramp alone, of the pump bench and of a bench of one tie, on 2026-12-25.

   1. Ties as in the negative pump, with their deep n-wells on VDD. Every
      gate sat at 0 V at EN, but the release lifted the gates 54 to 91 mV
      above ground at ff_hot, and 121 mV with the first pulse. As the
      follower switch closes, the tie gate's charge and the follower's own
      channel run into the gate. The bench of one tie gave 89 mV, and 43 mV
      with the tie gate already at 0 V.
   2. A slower release, with run rising over 30 ns or a longer follower,
      lifted the gates 99 to 209 mV, because the tie-up and the follower
      conducted together and passed current from VDD into the gate. A weaker
      tie-up (L = 4 and 8 um) left 122 to 135 mV.
   3. A dummy NMOS on each gate, on while the pump is stopped and opened as
      the followers close, gave the charge back, 23 to 37 mV with W = 1.26 um
      in the bench of one tie. At the stop the restore gates then rose 77 to
      100 mV at ff_hot, because the tie-ups opened while the followers still
      conducted and the dummies closed before the ties held.
   4. A tie-up signal of its own, which rose first and fell last, let run
      open the followers before a cut drive pulse had ended. The tie gates
      were then left up to 0.49 V below their coupled gates.
   5. One long supply device for all four tie-ups, with the dummies on a
      slow node of low threshold, held every gate within 47 mV at tt,
      ss_cold and ff_hot. The opening tie-ups, however, lifted their shared
      node and the tie gates 105 to 123 mV above VDD. Fix: 32 fF on the
      shared node, which left 47 mV at tt.

   EN now also clears the enable latch, so that a stop ends the pulse under
   way at once and the ties close only after both drives are high again. The
   deep n-well of each tie well sits on the drive that couples its gate, so
   the well adds to the coupling. With the ties, the pump bench at
   ss_cold_rc_low gave 0.952% for the deep step at 50 MHz and 0.996 and
   0.974% for the shallow and deep steps at rate 111, where the pump without
   ties gave 1.128, 1.016 and 1.150%. Wider cross-coupled transfer PMOS
   (W = 1 um) or 39 fF of transfer coupling alone left one or two steps at
   0.98 to 1.00%. With 39 fF of transfer coupling and 58 fF of restore
   coupling every step at ss_cold_rc_low was 1.004% or more, and none passed
   1.573% at ff_hot_rc_high_low_supply, but the CI run of commit dd5ed6a
   found the model's slow step at tt at 2.001 counts against 2. The stronger
   coupling also lifts the step at rate 001 at tt, from 1.453 to 1.467% at
   -0.97 V in the model's block runs, and 39 fF of transfer coupling alone
   left 1.9997 counts (model bench at tt, 2026-12-25). The loop budget at tt
   is a row of the three corners, so the coupling is back at 50 and 32 fF,
   1.991 counts, and the three steps at ss_cold_rc_low that the ties cut
   below 1.0% are listed in signoff/pending. A last run of the power-up bench
   found the tie driver's middle node run_up 82 mV above VDD at the stop at
   tt, 1.89 V and 85 C, kicked by the opening switch. Its always-on PMOS is
   now W = 0.84 um and L = 1 um, whose channel holds the node, 53 mV.

   The power-up bench now gives 59.9, 68.2 and 59.8 mV for the return pump
   at tt, ss_cold and ff_hot, and 53.6 to 74.2 mV at the twelve crossings of
   1.71 and 1.89 V with -40 and 85 C for tt, ss with high R and C and ff
   with low R and C. The pump bench gives 51.6, 64.2 and 50.0 mV in its step
   runs and 48.0 to 75.4 mV at the five crossings of signoff/crossings.toml,
   and every step lies between 1.030 and 1.574% except the three at
   ss_cold_rc_low, 0.952, 0.996 and 0.974% (scratch runs of both benches on
   the circuit of commit 07e2201, 2026-12-25). The planted transfer-phase fault now
   moves the tie well of gate_ta with its coupling capacitor, because with
   the well left on drive_pb the faulted bench stopped on a time step too
   small at ss_cold. The block has 79 MOSFETs in place of 54.

Drive pushed below ground by a stop just before a clock edge
   EN low clears the enable latch and so cuts the pulse under way. The
   enable was one of three NMOS in each drive's pull-down stack, with the
   clock below it. A stop 0.5 to 0.9 ns before a falling clock edge turned
   off the enable and clock devices of drive a together, their channel
   charge had no path to ground, and drive_pa, the n+ drain of xdrive_a4 in
   the substrate, went below ground. Drive b did the same before a rising
   edge. The new stop bench, without the nodes that the fix adds, gives
   113.5, 118.3 and 113.3 mV at tt, ss_cold and ff_hot on the circuit of
   commit 3740820, and a scratch version with thirteen leads 130 mV at ff
   with 1.89 V, -40 C and low R and C, where the stack nodes between the two
   devices went 0.34 to 0.42 V below ground (scratch runs of 2026-12-25).
   Fix: the enable gates the clock before each drive, so that a stop turns
   off only the stack device that the clock drives. These attempts were run
   in scratch runs of the stop bench and the pump bench on 2026-12-25, at tt
   unless named.

   1. A NOR of the clock and the enable for each drive. Its series PMOS
      left a middle node that a stop and a clock edge could leave floating,
      and it rose 0.41 V above VDD, and drive b still went 80 mV below
      ground, as both NMOS of the NOR cut its pulse at twice the speed of a
      clock edge.
   2. A transmission gate for each drive, with a strong hold device to
      ground while stopped. The cut pulse fell faster than a clocked one,
      and its coupling through the drive's own stack took the drives 87 to
      102 mV below ground at the four stop phases run.
   3. The NOR with its PMOS reordered and a weak NMOS on the enable left
      the middle node 0.44 V above VDD when the stop and the clock edge
      coincided.
   4. The transmission gate with a long, weak hold device. Cut pulses ended
      slowly and the drives stayed within 33 mV, but the hold device's
      channel pushed the pulse inputs 0.17 and 0.25 V below ground as the
      pump started, and a clock edge just after a stop passed a short pulse
      into drive a while drive b still held xdrive_a4 off, which left
      stack_a1 0.23 V below ground. A PMOS on each stack node to VDD lifted
      a stack node 0.38 V above VDD instead.
   5. A short hold switch with an always-on long device at the rail, and
      12 fF on clock_n, which lost its load when the gates shut and swung
      0.2 V past both rails. The stops stayed within 53 mV, but a normal
      pulse end took drive a 66 mV below ground, now that the clock edge
      sat on a two-high stack. Two-high stacks of 1.12 um, as strong as the
      three of 1.68 um, gave 58.6 mV, and then the first pulse of drive b,
      started at once by the opening gate, lifted gate_pb 64 mV above
      ground in the pump bench.
   6. enable_b, an inverter of the enable that falls over a few
      nanoseconds, on the gates' PMOS. As a long device it coupled enable_b
      244 mV below ground at each stop. As a short switch with an always-on
      device at the rail and 16 fF it held the pump bench within 55.5 mV,
      but it rose late at a stop, and the short pulse of attempt 4 came
      back, stack_a1 0.24 V below ground.
   7. EN low lifts enable_b at once beside the latch's clear. stack_a1 then
      stayed within 80 mV at tt, but at ff, 1.89 V, -40 C the gates' NMOS,
      shut one inverter later, still passed a short pulse, 0.28 V.
   8. The gates' NMOS is weak (L = 0.5 um), so that it passes little of a
      clock edge as the enable falls, and the hold device's rail device is
      L = 1 um. Every new node stayed within 70 mV at tt and at ff, 1.89 V,
      -40 C. The enable, which lost 25 fF of stack gates, rose 143 to
      179 mV above VDD through the keepers' gates as the clear lifted
      enable_n, against 134 mV before. Fix: 12 fF on the enable, 77 to
      118 mV.

   The new stop bench gives 66.8, 64.3 and 60.1 mV at tt, ss_cold and
   ff_hot. At the five crossings of signoff/crossings.toml and the twelve
   crossings of 1.71 and 1.89 V with -40 and 85 C for tt, ss with high R
   and C and ff with low R and C it gives 52.6 to 76.3 mV, the pump bench
   48.1 to 75.2 mV and the power-up bench 41.6 to 75.5 mV for the return
   pump. Every step lies between 1.002 and 1.574% except the two deep steps
   at ss_cold_rc_low, 0.971 and 0.999%, where the shallow step at rate 111
   rose from 0.996 to 1.002%. The model's slow step at tt stays at 1.991
   counts (scratch runs of the four benches on the circuit of commit
   1b966f0, 2026-12-25).

Benches
-------

No bench ramped the supply
   Every pump, lock and recover bench started from an operating point with
   the supply already up, where the coupled gates of both pumps solve to
   0 V, so none saw them lifted by a ramp. Fix: the lock and recover benches
   ramp the supply from 0 V over 100 ns with no operating point, release
   RST_N at 300 ns and EN at 513 ns, and the power-up bench runs both pumps
   and the pump clock after ramps of 100 ns and 20 us and watches every pump
   junction from EN. The whole circuit takes the 100 ns ramp only, because
   the 20 us ramp would add 20 us of simulated time to each of its runs.

Whole-circuit runs too slow for CI (three attempts)
   A clean-clone run of CI at commit 0d3b31c on another machine of this kind
   took 106 minutes and timed out the three lock runs, the agreement bench
   and the hold run at ff_hot at their 60-minute limits. CI of commit 873bef6
   had taken 47 minutes on the machine of its own run. Cause: the ring's edges hold
   the time step near 10 ps, and every device of the macro is evaluated at
   every step. In 0.45 us pieces of the lock deck at tt on 2026-12-23, the
   pumps and the pump clock took about two thirds of the time (44 s a piece
   with them, 14 s without), although they switch only inside a gate.

   The first attempt let ngspice bypass devices whose terminals did not move.
   It saved about 30% and moved the ring's zero-bias rate by 0.001%, but it
   moved the hold droop at ff_hot from 5.292 to 5.424 mV and the junction
   peaks of the pumps by up to 6.9 mV (recover at ff_hot, 162.3 against 169.2
   mV), in runs of 2026-12-23 against the CI run of commit 873bef6. A lever
   may move a figure by no more than its quantisation, so the benches of CI
   don't use it. Runs of the recover bench at ss_cold with a maximum step of
   99 in place of 100 ps moved the highest VBB by 2.4 mV and the junction
   peak by 0.02 mV, so the bypass shift of the junction peaks is not noise.

   The second attempt loosened the truncation tolerance to 7. It moved the
   ring's zero-bias rate at tt by -0.6% (159.18 against 160.19 MHz) and PCODE
   from 129 to 128, so the default stays.

   The third attempt shortened the runs. The lock bench stops after the
   second window that ends 8 us after EN, which moved the agreement bench's
   count error from 0.714 to 0.502 counts and no other figure. A recover run
   that stopped at 7.8 in place of 8.1 us moved its highest VBB at tt by 0.2
   mV, and a hold run whose step could grow to 1 ns once the ring stopped
   moved its droop at tt from 5.129 to 5.256 mV (CI run of commit 9eb4add),
   so both went back. Every time-out is now at least four times its run, so
   that a slower machine measures instead of timing out. doc/run_times.rst
   gives the times, and signoff/pending keeps lock_run_time with what is
   still over.

Paced time steps in the hold and pump benches
   The review asked for a larger time step in hold only once the pumps are
   parked and the pump clock's divider cleared. ngspice can't change the
   largest step during a run, so the hold bench was given a largest step of
   1 ns and a pacing node outside the circuit, a 2.5 GHz current into an
   isolated capacitor, that kept every step under 100 ps until 1 us after EN
   fell, together with bypass of quiet devices. Three hold runs at ff_hot on
   2026-12-23 with the rebuilt pumps compared it with the reference (largest
   step 100 ps) and with the halved step (50 ps). The droop was 7.631,
   7.571 and 7.285 mV and the well at EN fall -0.4338, -0.4336 and
   -0.4269 V for the reference, the halved step and the lever. The lever
   moved both figures several times further than halving the step did, and
   it ran longer (15.7 minutes against 12.8), so it was dropped. The same
   pacing in the pump bench's 13 us restart run gave 137.9 mV for the
   restart's junction figure at tt against 96.4 mV at 100 ps and 100.4 mV
   at 50 ps, and a settled pulse of 10.6 ns against 8.5 ns, so it was
   dropped too. A grown step changes how the stopped pump and its clock
   settle, not only the numerics.

Whole-circuit runs after the rebuild of the pumps
   The rebuilt pumps and pump clock hold 190 MOSFETs in place of 323. In
   1.5 us pieces of the lock deck at tt on 2026-12-23 the macro before the
   rebuild took 155 s, and 52 s with the pumps and the pump clock left out.
   Both made about 23,900 time steps, and halving the largest step gave 38%
   more steps for 6% more time, so the cost follows the devices evaluated,
   not the step. The whole lock at tt then took 11.3 minutes on the rebuilt
   pumps against 21.1 minutes before, on the same machine with up to four
   other runs beside it. Raising the largest step to 200 ps saved 5% of the
   steps and no time, so it was not kept.

Run time on two cores after the rebuild
   The CI run of commit 885e0cd took 237.1 ngspice minutes on eight cores
   against the 120 of the budget. On 2026-12-24 a 1.5 us piece of the lock
   deck at tt took 81.4 s alone on the machine, 35.6 s with the pumps and
   the pump clock left out, and 28% of its time points were rejected.
   Loosening abstol to 1e-10 A or vntol to 1e-5 V, or slowing the
   controller's or its input bridge's delay to 100 ps, changed its Newton
   iterations by under 2%, so the solver settings stayed. The pump bench at
   tt took 269 s, 127 s of them in its 13 us restart run.

   Each lever below was judged against the reference and a run with the
   largest step halved, in runs of 2026-12-24.

   1. Kept. The restart run takes a largest step of 2 ns, and a 3.3 GHz
      sine on an isolated node holds the step near 100 ps until 1 us and
      again from 13.3 us. At tt the restart junction figure, first pulse
      and settled pulse were 100.61 mV, 11.88 ns and 8.49 ns at 100 ps,
      99.15 mV, 11.84 ns and 8.47 ns at 50 ps, and 99.69 mV, 11.84 ns and
      8.46 ns with the lever, in 66 s against 126 s. In the whole bench at
      ff_hot they were 128.89, 125.82 and 126.55 mV. Without the sine the
      same 2 ns step gave 244 mV and a settled pulse of 13.7 ns, a 1 GHz
      sine gave 91.6 mV, gear integration at 1 ns gave a settled pulse of
      8.87 ns, and a 300 ps step 8.82 ns. So the earlier failure of paced
      steps (above) came from steps that grew while the pump moved, not
      from the stop.
   2. Dropped after the CI run of commit 4eb91cc. The hold bench bypassed
      devices whose terminals did not move. At ff_hot and 85 C the droop
      was 7.614 mV at 100 ps, 8.097 mV at 50 ps and 8.018 mV with bypass,
      and the well at EN fall -0.4331, -0.5020 and -0.4297 V, where the
      halved step locked at another count inside the dead band, and the
      run took about a quarter less time. That CI run then gave 6.139 mV
      at ss_cold against 5.076 mV without bypass (CI run of commit
      381becb), and a halved step at ss_cold gave 5.136 mV, so bypass moved
      the droop there 17 times further than the halved step did.
   3. Dropped. The same sine in the hold bench made its lock phase slower
      (584 s at 2.5 GHz and 355 s at 1 GHz against 288 s to the LOCK rise),
      and a 250 ps largest step needed 563,666 Newton iterations to the
      LOCK rise against 440,815.
   4. Kept. The agreement bench ends its whole-circuit run at 6.9 us and
      compares the two windows that end after 5 us, since the loop settles
      within 4.1 us of EN at tt, and it bypasses quiet devices, since it
      reads no junction peak. Its count error went from 0.219 (windows after
      8 us, CI run of commit 381becb) to -0.374 and, with bypass and the
      fewer block levels of item 6, -0.307 counts. The transistors' late
      count stayed 120 and PCODE 129. A halved step without bypass gave
      120 and 128, and moved the well 2.3 mV where bypass moved it 1.0 mV.
   5. Kept. The model bench and the agreement bench share their block runs
      at tt through build/blocks_cache, keyed by the deck and the contents
      of every file that it includes, so the second bench reads the first
      one's results.
   6. Kept. The model's block runs take five ring levels in place of eight
      and four pump levels in place of five. Every model row stays met at
      tt, ss_cold and ff_hot, and the slow step moved from 1.97, 1.94 and
      1.69 to 1.94, 1.90 and 1.65 counts.
   7. Dropped. A 50 ps largest step in the start-up bench moved the ring
      period at tt from 6.2221 ns to 6.2331 ns, where halving the step moved
      it to 6.2204 ns. Bypass there moved the pump clock from 15.404 MHz to
      15.487 MHz, where halving moved it by 0.0001 MHz, and saved no time.
   8. Dropped without a run. Ending the recover bench at 6.9 us with late
      windows after 5 us would put its late error at ss_cold at 2 counts,
      the row's limit (windows of the CI run of commit 381becb).

   The first shared block runs were not shared at all. The key hashed the
   paths of the included files, which lie in each bench's own folder, and
   the netlist's first line names the bench that wrote it, so the model
   and agreement benches at tt made every run twice (signoff sim of both
   at once, 2026-12-24). Fix: the key takes each included file by its
   contents without its comment lines.

   A deck of the pump bench that holds only the restart run gave the whole
   bench's figure at tt but 121.1 mV against 128.9 mV at ff_hot. The runs
   before it change the state that the restart run starts from. ngspice
   starts each operating point from the last solution, and the pump's
   latches have two states, which is the likely path, not traced further.
   The restart lever was therefore judged on the whole bench at ff_hot.

Two-core CI past two hours after the ramped benches
   A run of .ci/run held to two cores on a clean clone of commit 1339375 on
   2026-12-24 was still in signoff/junwell.toml after 130 minutes, past CI's
   two-hour limit, where commit 2941465 had taken 98.1 minutes. That commit
   added the power-up bench (11.8 ngspice minutes in the CI run of commit
   8e1dbbc on eight cores) and started the lock and recover benches from a
   supply ramp, 0.513 us ahead of EN, and the pump bench's device row came
   after it.
   The eight-core run of commit 8e1dbbc spent 214.4 ngspice minutes against
   182.2 for commit 2941465, with other runs sharing the machine. Not mended
   yet, and listed as lock_run_time.

A controller bench loop too weak near its floor
   The first run of the stop_short case of the controller bench raised LIMIT
   where the well stops 1 count short of the target, which must lock. Cause:
   the bench's loop moved the well 0.4% of its headroom to the floor a cycle,
   less than half of the drawn pump's share near its floor (2.8 mV at 0.3 V
   from the floor at rate 001 at tt, model bench in the CI run of commit
   c179ea1), so the count took more than
   10 windows for its last 2 counts. Fix: the case sets the loop's share to
   1%, as the drawn pump moves near its floor. The rule stayed as it was.

Whole-circuit run at K = 50 failed on a LOCK that never rose
   The first run of make limit-k50 on 2026-12-23 read LIMIT at window 22 but
   ended with ngspice errors, so the run failed. Cause: the deck measured the
   time at which LOCK rose, and at K = 50 LOCK never rises, so the measure and
   the line that used it had no value. Fix: the deck reports the highest LOCK
   level over the run, which is defined either way. The second run gave the
   same LIMIT window and no error.

Run-time table read logs that signoff does not write
   The first run of doc/run_times.py on the CI run of commit 9eb4add stopped
   at the first command bench, because it looked for run.log, and signoff
   writes command.log for a command bench and run.log only for a planted
   fault. Its test had been written to the same wrong names. Fix: the script
   reads command.log for a command bench and run.log for a fault, and the
   test builds both.

Pump bench too short for a slow pump clock
   At the crossing ff_hot_rc_high_low_supply the pump clock runs rate 001 at
   9.96 MHz, and the negative pump bench's steady run at that rate found no
   fifth clock rise within its 700 ns, so every row of that bench gave no
   value there (CI run of commit 76ddb46). Fix: the run lasts 820 ns, which
   holds five rises after 300 ns at 10 MHz. The bench then gave its figures
   at that crossing (pump_neg bench, 2026-12-23).

Whole-circuit runs past their share of the two-hour limit
   Held to two cores, the clean-clone CI run of commit 0055885 on
   2026-12-26 took 175.0 minutes and 324.4 ngspice minutes, against 98.1
   and 182.2 in the two-core run of commit 2941465. Its hold, lock and
   recover at ff_hot took 26.8, 22.0 and 20.2 minutes against 15. The
   whole-circuit runs and the negative pump's bench, which holds neither
   the ring nor the return pump, each took 1.6 to 2.1 times their minutes
   in the earlier run. The return pump's stop bench alone runs 9% longer
   with the clock gates than without them (scratch runs at tt, 2026-12-25),
   so the clock gates explain little of it. Since commit 2941465 the pumps
   gained ties, driven logic nodes and clock gates, and the whole-circuit
   benches start from a supply ramp. Cause not traced yet, and no fix yet.
   Listed as lock_run_time.

Return pump clock load in the pump bench
   The negative pump bench loaded the real pump clock with a kit and2 cell
   for the return pump's clock gate, which the rebuilt return pump no longer
   has. Its clock input is an inverter and one NAND drive, about 2.1 um2 of
   thin gate, several times the and2's input. Fix: a 15 fF estimate in its
   place. The reruns of 2026-12-23 at every corner and crossing moved the
   restart figure from 96.4 to 100.6 mV at tt and from 120.4 to 128.9 mV at
   ff_hot, and the junction figure at ff_hot_low_supply from 91.2 to
   142.2 mV. Every row that was met stayed met, and the misses stay listed.

Pump clock loaded by the old pumps' clock gates
   The pump clock, pump clock mismatch and start-up benches still loaded
   the pump clock with two kit nand2 inputs, the clock gates of the pumps
   before their rebuild. The rebuilt pumps' clock inputs are about 0.38 and
   2.3 um2 of thin gate. Fix: 3 fF and 16 fF estimates in their place, and
   16 fF in the negative pump bench, whose return pump latch added about
   0.2 um2. The pump clock's power at ff_hot rose from 46.37 to 49.15 uW
   against the row's 50 uW, and the frequencies moved by under 0.1 MHz
   (signoff sim runs of 2026-12-24).

Hold-phase figures lost between runs
   The first run of the hold-phase deck printed empty stop times and droops
   (hold_phase bench at ff_hot, 2026-12-23). Cause: ngspice keeps a vector
   made after a run only in that run's plot, so the stop time set in the
   loop was gone once the next run started. Fix: every vector the loop uses
   is declared before the first run, as the pump bench does.

Pending row left on a met row
   The first clean-clone CI run of the rebuild (commit 76ddb46) failed,
   because signoff/pending still listed model_slow_step, which the rebuilt
   pump's smaller step had met, and because the new clamp row
   pump_ret_junctions_clamp missed at ff_hot without a row. Cause: the
   pending list was written before the run that judged those rows. Fix: the
   list follows that run's report, and the clamp was mended (see "Kick of
   the clamp's level shifter").

Start-up bench too short for a slow pump clock
   At the crossing ff_hot_rc_high_low_supply the pump clock ran at 10.6 MHz,
   and the start-up bench's 600 ns held only six of the eight rises that it
   measures, so a measure failed and the run was voided (make crossings on the
   committed design of 2026-12-22). Fix: the bench runs 800 ns, which holds
   eight rises at the 13 MHz floor, and each rise that is not found is
   reported as such.

Crossings run on the schematic ring
   The first crossings run after the ring was drawn gave ring rates of 189 to
   218 MHz, because signoff/crossings.toml gave the ring no layout key and so
   simulated the schematic, which has no wire estimates. Fix: the ring cell
   of that configuration has its layout key, and the rerun gave 142 to
   167 MHz.

Ideal clock selector in the pump bench
   The negative pump's bench chose between its bench clock and the real pump
   clock with two ideal switches, one of them between the pump clock and the
   pump. Fix: a kit two-input multiplexer selects the clock, driven from a
   bench source through 50 ohm.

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

Loop model
----------

LIMIT missed for a target just out of reach
   The model bench's K sweep (CI run of commit 873bef6) found targets that the
   well can't reach but that
   never raise LIMIT: K = 50 at tt, 48 and 49 at ss_cold, and 52 in most
   draws at ff_hot. At the negative pump's floor the error settles at -7 to
   -3 counts, and the controller's rule asks for an error of 8 or more in four
   still windows, so the pump runs at its floor with neither LOCK nor LIMIT.
   Cause: the plan's rule sized the limit for a target far beyond reach. A
   rule on an error of 4 would also stop a reachable target deep in the well,
   where one window at rate 011 moves the count about 1.2 counts and
   quantisation can read it as still. Fix: a stall rule beside the far rule,
   which judges progress instead of the error. A pump that runs without LOCK
   must move the count 2 counts toward the target within 10 windows of the
   window that started the stretch. In sweeps of the model from K = 0 to 63
   at tt, ss_cold and ff_hot on 2026-12-23 (block runs of the extracted ring,
   100 draws for each K), no draw whose target lay within reach went more
   than 4 windows without a 2-count move, so 10 windows leave a margin of more
   than two. A first cut of 15 windows raised LIMIT as late as window 43 at
   ss_cold in the same sweeps.

Rate-001 step of the plan's loop budget
   One window of the negative pump at rate 001, with the pump clock at the top
   of its band, moves the count by 2.45 counts at tt and 2.48 at ss_cold
   (model bench in the CI run of commit 873bef6, draws with the clock within
   +-20% of its measured rate),
   against the 2 counts of the plan's budget. The plan assumed 15 counts per
   volt, and the extracted ring gives 18.9 to 21.8. The step at rate 001 is
   also larger than at rate 111 (7.0 against 5.4 mV at -0.45 V at tt), because
   the branch ramps finish in a longer phase. The count crossed the dead band
   in 2, 19 and 4 windows at rate 001 out of 1000 draws at tt, ss_cold and
   ff_hot, and every draw still locked within 2 counts. Not attempted yet. A
   smaller rate-001 step, which the step row allows down to 4.2 mV, is the
   lever. Listed as model_slow_step.

Return pump faster at rate 001 at ff_hot
   At ff_hot and -1.0 V the return pump moves the well 2.05% of its level per
   cycle at rate 001 against 1.26% at rate 111 (block runs of the model
   bench in the CI run of commit 873bef6). A short run of the return pump
   alone at ff_hot on 2026-12-23 showed the well rising about 0.2 mV/ns,
   about 4 uA, through each phase. The likely cause is the idle transfer PMOS, whose gate
   rests at VBB while its restored share node sits near 0 V, so it conducts
   from ground into the well through the closed restore switch. Not traced
   further at the time. The rebuilt return pump raises each transfer
   switch's n-well while its branch restores, and gives 1.217% at rate 001
   and 1.187% at rate 111 there (see "Rebuild of the return pump").

Pump kicks not in the model
   The negative pump kicks the well up by about 2 mV as it starts and as it
   stops, and at rate 111 skips its first clock cycle. The model takes the
   steady step per cycle, so it moves the well 5 to 9% further per negative
   window than the whole circuit (first window at tt, 305 mV in the model
   against 280 mV in the lock bench, runs of 2026-12-23 on the netlists of
   commit 873bef6). The agreement row is met with it (count_error 0.714 at
   tt, agreement bench in the CI run of commit 873bef6).
