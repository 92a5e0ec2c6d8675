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

The ring starts and tunes at every crossing. The tables below are those of the latest run,
on the design as committed with them.

.. include:: crossings_table.rst
