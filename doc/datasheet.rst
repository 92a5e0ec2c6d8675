junwell datasheet
=================

junwell measures the NMOS process of a SKY130 die with a replica critical-path ring and then
holds the isolated p-well of a logic region at the reverse body bias that slows the ring to
K/64 of its zero-bias rate. The zero-bias count is reported as the process code PCODE, which
firmware can read to trim bias currents. The ring is 13 NAND stages with a three-high stack of
nfet_01v8 in the p-well, so the well voltage tunes the pull-down of every stage.

Every figure in this document comes from ngspice on the schematic with estimated wire loads,
and each table names the run that made it. No block is drawn yet.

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
     - asynchronous reset, low closes the zero clamp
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

Start-up sequence
-----------------

While RST_N is low the zero clamp shorts VBB to VSS and the ring and both pumps are stopped.
After RST_N rises, the controller waits for EN.

1. EN rises. The ring starts at zero bias and runs for 4 REF periods.
2. The ring is counted for 16 REF periods (800 ns). Two REF periods later the count is latched
   as PCODE, 24 REF periods (1.2 us) after EN. A count below 32 raises LIMIT and keeps the
   clamp closed.
3. PCODE_VALID rises, the clamp opens, and the target (K x PCODE) >> 6 is set.
4. Tracking windows of 18 REF periods follow. The selected pump runs during the 16 counting
   periods, and the next pump is chosen from the error e = target - count.
5. LOCK rises after two windows in a row with abs(e) <= 2.

If EN falls before PCODE_VALID, the controller returns to idle with the clamp closed. If EN
falls later, both pumps and the ring stop and the well holds on its own capacitance, with one
refresh window every 256 REF periods. Only RST_N starts a new PCODE measurement. K is taken
after two equal samples and applied at a window boundary.

.. list-table:: Rule table
   :header-rows: 1

   * - Error e
     - Pump clock
     - Pump
   * - e <= -8
     - 50 MHz
     - negative, the well falls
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

Lock at the typical corner
--------------------------

.. image:: lock_tt.png

The plot is the lock bench at tt, K = 60, drawn by `make lock-plot` from the run of
2026-12-22. The count reaches the target 3.07 us after EN and stays within 1 count of it. The
return pump runs twice at 15 MHz near 4.5 us, where the count read 2 below target.

Results
-------

All figures come from `signoff sim signoff/junwell.toml` at each corner on 2026-12-22, on
the schematic with estimated wire loads. The corners are tt (1.8 V, 25 C), ss_cold (1.71 V,
-40 C, high R and C) and ff_hot (1.89 V, 85 C, low R and C). The hold row runs at 85 C at each
corner.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - lock, late error, K = 60
     - at most 2 counts
     - 1
     - 0
     - 1
   * - lock time
     - at most 8 us (stretch 5 us)
     - 3.07 us
     - 3.07 us
     - 3.07 us
   * - tuning, drop at -1.0 V
     - at least 8% (stretch 15%)
     - 16.9%
     - 20.3%
     - 14.0%
   * - matching, sigma/mean of f0
     - at most 1.0%
     - 0.50%
     -
     -
   * - hold, droop in 10 us
     - at most 20 mV
     - 5.1 mV
     - 5.0 mV
     - 5.2 mV
   * - power during calibration
     - at most 0.5 mW at tt
     - 0.116 mW
     - 0.080 mW
     - 0.166 mW
   * - ring start-up
     - at most 50 ns
     - 12.6 ns
     - 16.1 ns
     - 9.9 ns
   * - pump clock start-up
     - at most 200 ns
     - 84.1 ns
     - 86.2 ns
     - 96.0 ns
   * - agreement, model against transistors
     - within 2 counts at tt
     - not built
     -
     -

The stretch tuning range of 15% is missed at ff_hot. The agreement row waits for the loop
model.

.. list-table:: Ring and loop
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ring at zero bias, f0
     - 160.2 MHz
     - 125.6 MHz
     - 203.9 MHz
   * - ring at -1.0 V
     - 133.2 MHz
     - 100.2 MHz
     - 175.4 MHz
   * - counts per volt near lock
     - 22.5
     - 21.3
     - 23.6
   * - f0 x 800 ns from the tuning bench
     - 128.1
     - 100.5
     - 163.1
   * - PCODE from the lock bench
     - 128
     - 100
     - 163
   * - target, K = 60
     - 120
     - 93
     - 152
   * - VBB at lock
     - -0.287 V
     - -0.314 V
     - -0.391 V
   * - ring power
     - 0.101 mW
     - 0.072 mW
     - 0.146 mW

.. list-table:: Pump clock
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - rate 001
     - 13 to 18 MHz
     - 16.3 MHz
     - 16.7 MHz
     - 13.8 MHz
   * - rate 011
     - 26.4 to 39.6 MHz
     - 35.6 MHz
     - 31.6 MHz
     - 31.0 MHz
   * - rate 111
     - 40 to 60 MHz
     - 56.3 MHz
     - 45.3 MHz
     - 50.1 MHz
   * - first period error
     - within 5%
     - -0.89%
     - -1.20%
     - -0.44%
   * - power at rate 111
     - at most 50 uW
     - 16.8 uW
     - 11.5 uW
     - 23.0 uW

.. list-table:: Negative pump, into 20 pF
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - open-circuit level
     - -1.8 to -1.2 V
     - -1.33 V
     - -1.30 V
     - -1.36 V
   * - step per cycle at -0.2 V
     - at least 4.2 mV
     - 7.0 mV
     - 6.0 mV
     - 7.3 mV
   * - step per cycle at -0.45 V
     - 4.2 to 7.8 mV
     - 5.7 mV
     - 5.1 mV
     - 5.8 mV
   * - largest junction forward voltage
     - at most 100 mV
     - 190 mV
     - 248 mV
     - 87 mV
   * - power at 50 MHz
     - at most 60 uW
     - 43.0 uW
     - 37.8 uW
     - 48.1 uW

.. list-table:: Return pump and clamp
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - step per cycle at -0.05 V
     - 1.0 to 1.6%
     - 1.27%
     - 1.43%
     - 1.10%
   * - step per cycle at -0.45 V
     - 1.0 to 1.6%
     - 1.29%
     - 1.42%
     - 1.13%
   * - step per cycle at -1.0 V
     - 1.0 to 1.6%
     - 1.28%
     - 1.25%
     - 1.24%
   * - highest VBB, 4 us at 50 MHz from -20 mV
     - at most 0 mV
     - -2.2 mV
     - -1.6 mV
     - -3.2 mV
   * - leakage of the stopped pump at -1.0 V
     - under 5 nA
     - 0.007 nA
     - 0.005 nA
     - 0.028 nA
   * - clamp, -1.0 V to within 10 mV of ground
     -
     - 186 ns
     - 183 ns
     - 192 ns

.. list-table:: Whole circuit, rows of the project
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - recovery from -1.0 V, late error
     - at most 2 counts
     - 1
     - 2
     - 1
   * - largest error seen during recovery
     - at least 4 counts
     - 10
     - 10
     - 9
   * - highest VBB during recovery
     - at most 0 mV
     - -278 mV
     - -272 mV
     - -397 mV
   * - largest pump junction forward voltage
     - at most 100 mV
     - 354 mV
     - 252 mV
     - 188 mV

The junction rows are not met. Switch gate kicks carry a pump branch past its rail while the
well is near 0 V, and the negative pump stops at window ends. doc/failures.rst gives the three
attempts, and signoff/pending lists both rows.

