Crossings
=========

The three corners of the lock move process, supply, temperature and the passives together.
A wafer does not promise that, so each block's shortest bench also runs at the crossings that
the specification's ranges allow. You run them with `make crossings`, which calls
`signoff sim signoff/crossings.toml` on the block benches at every crossing and writes the
tables below. The whole circuit runs only at the three corners of the lock.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_hot_rc_high_low_supply
     - ff
     - 1.71 V
     - 85 C
     - high
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low
   * - sf
     - sf
     - 1.8 V
     - 25 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 25 C
     - typical

What the crossings found
------------------------

The first run, on the committed design of 2026-12-22 before the mends below, found four cases.

- The pump clock left its bands, at 21.6, 40.4 and 57.5 MHz at ss_cold_rc_low and at 10.6,
  23.7 and 38.2 MHz at ff_hot_rc_high_low_supply, because its starve current rests on a poly
  resistor. This is not mended. Its duty cycle and its stop were mended on the way (49.7 to
  50.1% at every crossing, no runt). The rate rows stay in signoff/crossings.toml and are
  listed in signoff/pending.
- The start-up bench found no settled pump clock at ff_hot_rc_high_low_supply, because the
  slow clock gave fewer than eight rises in its 600 ns. The bench now runs 800 ns, which holds
  eight rises at the 13 MHz floor, and the row startup_pump_clock holds the case.
- The return pump's step at -1.0 V was 0.924% at ss_cold_rc_low against 1.0%. Three attempts
  traded it against the well staying below ground, so the row pump_ret_step_deep stays
  listed.
- The negative pump's junction figures from start-up and in steady pumping exceed 100 mV at
  most crossings, up to 308 mV in steady pumping at ss_cold_rc_low, as they do at ss_cold
  where they are listed. The stopped pump's parked figure is met at every crossing.

The ring starts and tunes at every crossing.

After the rebuild of the pumps
------------------------------

The pumps and the pump clock were rebuilt from hand-written devices, and the pump benches gained
rows at the crossings: the negative pump's junction, restart and overlap rows and every return
pump row. The figures below come from `make crossings` on 2026-12-24 on commit 2941465. The worst figure of each of its 26 rows equals that of the same commit's CI run, compared row by row.

- The return pump meets every row at every crossing, now with its latched enable. Its deep
  step at ss_cold_rc_low is 1.128%, every step at rates 001, 011 and 111 lies between 1.016
  and 1.576%, and its worst junction is 74.0 mV at sf.
- The negative pump meets every junction row at every crossing, 92.4 mV at the worst (the
  restart after 13 us stopped at ss_cold_rc_low), since its arm latch is reset by EN and its
  park shifter no longer lifts the small well of the open-circuit run past the parked nodes.
  The CI runs of commit 381becb and of commit 4eb91cc, whose changes the history holds as
  commit 4585a63, had found the open-circuit figure at 100.4 to 172.8 mV at three crossings, a different three in each run,
  because the arm latch's state rested on the operating point (doc/failures.rst). Its step
  at -0.45 V falls to 4.08 mV at ss_cold_rc_low and 4.10 mV at ff_hot_low_supply, where the
  flying capacitors are at their low corner. No row of the crossings judges the step, whose
  row holds 4.2 mV at the three corners of the lock.
- The rebuilt pump clock meets its band at sf, but rate 111 falls to 37.96 MHz at
  ff_hot_rc_high_low_supply, below its 40 MHz floor, and rates 001 and 011 still miss at both
  resistor crossings. These rows stay listed.

After the negative pump's latch and release nodes were driven
-------------------------------------------------------------

The middle nodes of the negative pump's latch writers, clock gate and park release are now
driven, and its bench gained a row for the largest voltage that a 1.8 V device holds for
5 ns. The figures below come from `make crossings` on 2026-12-25 on commit 5b8ed97, in the
tables at the end.

- No 1.8 V device of the negative pump holds more than 1.72 to 1.73 V at the low-supply
  crossings and 1.81 V at sf and fs, against the kit's 1.95 V.
- The negative pump meets every junction row at every crossing, 96.9 mV at the worst (its
  row pump_neg_junctions at ss_cold_rc_low), with its logic nodes now watched as well.
- Its step at -0.45 V falls to 3.99 mV at ss_cold_rc_low and 4.01 mV at ff_hot_low_supply,
  where the flying capacitors, now 44 fF, are at their low corner.

Lock at two crossings
---------------------

`make crossings-lock` runs the whole circuit with K = 60 at the two crossings where the pump
clock leaves its band. Both runs of 2026-12-23 on the rebuilt pumps locked, so the band misses
don't reach the lock.

.. list-table:: Lock at the crossings (make crossings-lock, 2026-12-23)
   :header-rows: 1

   * - Figure
     - ss_cold_rc_low
     - ff_hot_rc_high_low_supply
   * - PCODE
     - 113
     - 124
   * - target
     - 105
     - 116
   * - late error (counts)
     - 0
     - 1
   * - settling time (us)
     - 3.07
     - 3.07
   * - first LOCK rise after EN (us)
     - 3.97
     - 3.97
   * - well at the end (V)
     - -0.352
     - -0.352
   * - worst pump junction (mV)
     - 95.6, branch_b above ground at 1.42 us
     - 90.5, branch_b above ground at 1.41 us
   * - power from EN to 8 us (mW)
     - 0.115
     - 0.135

After the return pump's gates were tied
---------------------------------------

The return pump now ties each restore and transfer gate to ground while it is stopped, and
its bench watches the ties. The tables at the end come from `make crossings` on 2026-12-25 on
commit dd5ed6a, with the stronger coupling below.

- With 58 fF of restore and 39 fF of transfer coupling the return pump met every row at
  every crossing, its steps between 1.004 and 1.573%, but that coupling lifted the loop model's
  slow step at tt past its 2 counts, and the coupling is back at 50 and 32 fF. Scratch runs of
  the pump bench on the circuit of commit 07e2201 give 0.952% for the deep step at 50 MHz and
  0.996 and 0.974% for the steps at rate 111 at ss_cold_rc_low, against 1.0%, which
  signoff/pending lists. Every other row is met at every crossing, its worst junction is
  75.4 mV at ss_cold_rc_low, and the highest step is 1.574% at ff_hot_rc_high_low_supply.
- Scratch runs of the same day also took the pump bench and the power-up bench to the twelve
  crossings of 1.71 and 1.89 V with -40 and 85 C for tt, ss with high R and C and ff with low
  R and C, on the circuit of commit 07e2201. The pump bench met every row there, with junctions of
  47.6 to 66.2 mV and steps of 1.052 to 1.564%. The power-up bench gave 53.6 to 74.2 mV for
  the return pump there, and up to 110.8 mV for the negative pump
  with ff transistors and 101.6 mV with tt transistors at 1.89 V, the first release of the
  negative pump that signoff/pending lists.
- The negative pump's figures did not change. Its worst junction is 96.9 mV at
  ss_cold_rc_low, and no 1.8 V device holds more than 1.81 V.

After the return pump's clock gates
-----------------------------------

The return pump's enable now gates the clock in front of each drive, so that a stop just
before a clock edge no longer pushes a drive below ground. Scratch runs of the pump bench, the
new stop bench and the power-up bench on the circuit of commit 1b966f0 on 2026-12-25 took the
return pump to the five crossings of signoff/crossings.toml and to the twelve crossings of 1.71
and 1.89 V with -40 and 85 C for tt, ss with high R and C and ff with low R and C.

- The pump bench meets every row at every crossing except the two deep steps at
  ss_cold_rc_low, 0.971% at 50 MHz and 0.999% at rate 111, which signoff/pending lists. The
  shallow step at rate 111 there is 1.002%. Its worst junction is 75.2 mV at ss_cold_rc_low,
  and the highest step 1.574% at ff_hot_rc_high_low_supply.
- The stop bench gives 52.6 to 76.3 mV, the highest at ff with 1.89 V and -40 C, and the
  power-up bench 41.6 to 75.5 mV for the return pump. The negative pump's first release
  still reaches 111.0 mV there with ff transistors at 1.89 V and -40 C.

The tables below were generated by `make crossings` on 2026-12-25 on commit dd5ed6a. CI runs
no tuning bench at the crossings, since no row there reads it.

.. include:: crossings_table.rst
