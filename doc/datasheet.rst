junwell datasheet
=================

junwell measures the NMOS process of a SKY130 die with a replica critical-path ring and then
holds the isolated p-well of a logic region at the reverse body bias that slows the ring to
K/64 of its zero-bias rate. The zero-bias count is reported as the process code PCODE, which
firmware can read to trim bias currents. The ring is 13 NAND stages with a three-high stack of
nfet_01v8 in the p-well, so the well voltage tunes the pull-down of every stage.

The ring is drawn, and every figure that involves it comes from its extracted netlist
(capacitance only). The pump clock, both pumps, the ring buffer and the controller's output
buffers are simulated as schematics with estimated wire loads. Unless a table says otherwise,
the figures come from the CI run of commit 009b1e9 on a clean clone (`.ci/run`, 2026-12-22), which ran `signoff run` on every configuration in signoff/.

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

The plot is the lock bench at tt, K = 60, with the extracted ring, drawn by `make lock-plot`
on a clean clone of commit 009b1e9. PCODE is 129 and the target
120. The count settles within 2 counts of the target
3.07 us after EN, and LOCK rises at
3.97 us.

Results
-------

The corners are tt (1.8 V, 25 C), ss_cold (1.71 V, -40 C, high R and C) and ff_hot (1.89 V,
85 C, low R and C). The hold row runs at 85 C at each corner.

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
     - 1
     - 1
   * - lock time
     - at most 8 us (stretch 5 us)
     - 3.07 us
     - 3.07 us
     - 3.07 us
   * - tuning, drop at -1.0 V
     - at least 8% (stretch 15%)
     - 15.5%
     - 17.5%
     - 13.4%
   * - matching, sigma/mean of f0, 30 samples
     - at most 1.0%
     - 0.32%
     - 
     - 
   * - hold, droop in 10 us
     - at most 20 mV
     - 5.1 mV
     - 5.1 mV
     - 5.3 mV
   * - power during calibration
     - at most 0.5 mW at tt
     - 0.145 mW
     - 0.104 mW
     - 0.197 mW
   * - ring start-up
     - at most 50 ns
     - 12.6 ns
     - 15.5 ns
     - 10.3 ns
   * - pump clock start-up
     - at most 200 ns
     - 78.5 ns
     - 84.5 ns
     - 84.6 ns
   * - agreement, model against transistors
     - within 2 counts at tt
     - not built
     - 
     - 

The stretch tuning range of 15% is missed at ff_hot. The agreement row waits for the loop
model.

Replica ring
------------

.. image:: ring_layout.png

The drawn ring is 33.33 um by 15.17 um. Its thirteen stages sit in two rows, stages 1 to 7
from left to right and 8 to 13 back, each row with a dummy stage at both ends, in one deep
n-well ringed by n-well on VDD and a substrate tap ring on VSS. signoff/ring.toml finds zero
DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match. The
schematic has no wire estimates, so it runs about 30% faster than the drawn ring, and only
the extracted ring stands for the macro.

.. list-table:: Ring, extracted and schematic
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
     - 208.68 MHz
     - 169.64 MHz
     - 254.45 MHz
   * - f at -1.0 V, extracted
     - 135.82 MHz
     - 107.65 MHz
     - 170.04 MHz
   * - f at -1.0 V, schematic
     - 178.34 MHz
     - 141.69 MHz
     - 222.47 MHz
   * - drop, extracted
     - 15.5%
     - 17.5%
     - 13.4%
   * - drop, schematic
     - 14.5%
     - 16.5%
     - 12.6%
   * - counts per volt near lock, extracted
     - 20.6
     - 18.9
     - 21.8
   * - f0 x 800 ns, extracted
     - 128.6
     - 104.4
     - 157.0
   * - PCODE from the lock bench
     - 129
     - 104
     - 156
   * - target, K = 60
     - 120
     - 97
     - 146
   * - VBB at lock
     - -0.393 V
     - -0.410 V
     - -0.489 V
   * - ring power, extracted
     - 0.130 mW
     - 0.096 mW
     - 0.179 mW

The extracted columns come from the tuning bench in the CI run of commit 009b1e9 on a clean clone (`.ci/run`, 2026-12-22). The schematic columns come from
`signoff sim signoff/junwell.toml tuning --schematic` at each corner on the same netlist,
2026-12-22.

Pump clock
----------

The pump clock is a current-starved ring running at twice the output rate into a kit toggle
flop, so that each output phase is one whole ring period. When the rate goes to 000 it
finishes its high phase and stops low. This table and the start-up row come from
`signoff sim signoff/junwell.toml pump_clk startup` at each corner on 2026-12-22, after the
last wire estimates of the clock's reset delay were added, except the mismatch row, which
comes from the CI run.

.. list-table:: Pump clock
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - rate 001
     - 13 to 18 MHz
     - 15.4 MHz
     - 14.6 MHz
     - 14.0 MHz
   * - rate 011
     - 26.4 to 39.6 MHz
     - 35.8 MHz
     - 30.3 MHz
     - 34.6 MHz
   * - rate 111
     - 40 to 60 MHz
     - 57.7 MHz
     - 45.5 MHz
     - 58.4 MHz
   * - duty cycle at 001, 011 and 111
     - 45 to 55%
     - 50.0, 50.0, 50.0%
     - 50.1, 50.1, 50.1%
     - 49.9, 49.9, 49.7%
   * - shortest last pulse at a stop
     - at least 90% of a high phase
     - 98.4%
     - 98.8%
     - 98.1%
   * - first period error
     - within 5%
     - -1.69%
     - -1.31%
     - -1.75%
   * - power at rate 111
     - at most 50 uW
     - 39.4 uW
     - 26.5 uW
     - 55.1 uW
   * - sigma/mean of rate 001, 30 samples
     - at most 11.6%
     - 11.57%
     - 
     - 

At tt the 30 mismatch samples give sigma/mean of 8.9% at rate 011 and
7.0% at rate 111. The bound of 11.6% at rate 001 keeps a clock 3 sigma fast
under a move of 2 counts in one window, at the 6 mV step of the loop budget and the extracted
ring's 20.6 counts per volt at tt. The figure meets it by a small margin. Read with the largest
step (7.8 mV) and the steepest slope (21.8 counts per volt at ff_hot), the loop budget is
already exceeded by a rate-001 clock at 14.7 MHz, which signoff/pending lists for the loop
model. The power row is missed at ff_hot, where the clock runs at
58 MHz. The rates miss their bands where the resistor and capacitor corner is opposite to the
MOS corner (doc/crossings.rst).

Negative pump
-------------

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
     - 5.9 mV
     - 7.3 mV
   * - step per cycle at -0.45 V
     - 4.2 to 7.8 mV
     - 5.7 mV
     - 5.1 mV
     - 5.8 mV
   * - forward voltage from a start at 0 V
     - at most 100 mV
     - 181 mV
     - 230 mV
     - 98 mV
   * - forward voltage in steady pumping at -0.45 V
     - at most 100 mV
     - 153 mV
     - 197 mV
     - 94 mV
   * - forward voltage at a stop at rate 001
     - at most 100 mV
     - 89 mV
     - 169 mV
     - 84 mV
   * - forward voltage while parked and the well rises
     - at most 100 mV
     - 34 mV
     - 28 mV
     - 54 mV
   * - forward voltage pumping at -1.0 V and its stop
     - at most 100 mV
     - 88 mV
     - 192 mV
     - 91 mV
   * - power at 50 MHz
     - at most 60 uW
     - 44.8 uW
     - 39.4 uW
     - 50.1 uW

This table comes from `signoff sim signoff/junwell.toml pump_neg` at each corner on
2026-12-22, after the bench's clock selector became a kit multiplexer. A forward voltage is the largest of the voltages by which an n+ node in the pump's p-well
falls below VBB or a p+ node in its n-well rises above VSS. The pump bench drives the pump with
the real pump clock. While stopped, the pump parks its n+ nodes on VBB.

Return pump
-----------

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
     - 0.006 nA
     - 0.029 nA
   * - clamp, -1.0 V to within 10 mV of ground
     - 
     - 186 ns
     - 183 ns
     - 192 ns

Whole circuit
-------------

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
     - 2
   * - largest error seen during recovery
     - at least 4 counts
     - 8
     - 8
     - 8
   * - highest VBB during recovery
     - at most 0 mV
     - -315 mV
     - -302 mV
     - -365 mV
   * - pump junction forward voltage, lock
     - at most 100 mV
     - 239 mV
     - 198 mV
     - 162 mV
   * - pump junction forward voltage, recovery
     - at most 100 mV
     - 238 mV
     - 200 mV
     - 170 mV

Unmet rows
----------

The pump junction rows are not met. At tt and ss_cold the negative pump's branches pass their
rails by up to 230 mV from a start at 0 V, through switch gate kicks while the well is near
0 V. At ss_cold, in steady pumping, branch_b also falls below VBB when its transfer switch
opens before the slow restore switch closes. In the whole circuit the two branches rise above
ground on the p+ drains of their restore switches. doc/failures.rst gives the attempts, and
signoff/pending lists each row with its figure. The pump clock's power at ff_hot, its rates at
two crossings and the return pump's deep step at one crossing are listed there too.
