# junwell

junwell is a self-calibrating NMOS process sensor and body-bias generator on SKY130. At
power-up it counts a replica critical-path ring at zero body bias and reports that count as the
process code PCODE. It then pumps the isolated p-well of a logic region to a reverse body bias
until the ring runs at K/64 of its zero-bias count, within 2 counts. A rule table picks the
pump and its clock rate from the frequency error in each counting window.

The circuit is hand-written SPICE on the sky130A kit and the controller is synthesisable
SystemVerilog, which runs inside ngspice through d_cosim and Icarus Verilog.

## Block diagram

```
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
```

| block | file | job |
|---|---|---|
| replica ring | spice/ring.sp, layout/ring.py | 13 stacked-NMOS NAND stages in the p-well on VBB, drawn and extracted |
| ring buffer | spice/ring_buf.sp | two inverters that restore the ring edge for the counter |
| pump clock | spice/pump_clk.sp | current-starved ring divided by two, at 15, 33 and 50 MHz with a 50% duty cycle |
| negative pump | spice/pump_neg.sp | one-stage Dickson with charge-transfer switches |
| return pump | spice/pump_ret.sp | switched capacitor toward ground and the zero clamp |
| well junction | spice/well_junction.sp | the kit's p-well to deep n-well junction without its series resistance |
| macro | spice/junwell.sp | the blocks, the kit buffers of the controller outputs and the pins |

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vbb | analog | p-well of the logic region |
| ref | input | 20 MHz reference |
| rst_n | input | asynchronous reset, closes the zero clamp |
| en | input | starts calibration, and after PCODE_VALID stops and resumes tracking |
| k5..k0 | input | lock fraction K, target = (K x PCODE) >> 6 |
| pcode8..pcode0 | output | zero-bias ring count in 16 REF periods |
| pcode_valid | output | PCODE latched and at least 32 |
| lock | output | two windows in a row within 2 counts of target |
| limit | output | target out of reach, or the ring did not run |

## Results

The datasheet in doc/datasheet.rst gives every row, doc/crossings.rst the block benches at the
crossings of the specification's ranges, doc/run_times.rst the ngspice run times,
doc/design_review.rst the review's cases with the runs that cover them, and doc/failures.rst
each design failure with its cause and fix.

![VBB and the ring count during the lock at tt](doc/lock_tt.png)

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| lock: late error, K = 60 | at most 2 counts | 1 | 1 | 1 | met |
| lock time | at most 8 us (stretch 5 us) | 3.07 us | 3.07 us | 3.07 us | met |
| PCODE | 64 to 255 | 129 | 104 | 156 |  |
| VBB at lock |  | -0.393 V | -0.410 V | -0.489 V |  |
| calibration power | at most 0.5 mW at tt | 0.145 mW | 0.104 mW | 0.197 mW | met |
| tuning: drop at -1.0 V | at least 8% (stretch 15%) | 15.5% | 17.5% | 13.4% | met, stretch missed at ff_hot |
| matching: sigma/mean of f0, 30 samples | at most 1.0% | 0.32% |  |  | met |
| hold: droop in 10 us at 85 C | at most 20 mV | 5.1 mV | 5.1 mV | 5.3 mV | met |
| ring start-up | at most 50 ns | 12.6 ns | 15.5 ns | 10.3 ns | met |
| pump clock start-up | at most 200 ns | 78.5 ns | 84.5 ns | 84.6 ns | met |
| recovery from -1.0 V: late error | at most 2 counts | 1 | 2 | 2 | met |
| pump junction forward voltage, whole circuit | at most 100 mV | 239 mV | 198 mV | 162 mV | not met |
| agreement of model and transistors | within 2 counts |  |  |  | not built |

Every figure above comes from the run of `.ci/run` on a clean clone of commit 009b1e9 on
2026-12-22, with the drawn ring's extracted netlist and the other blocks as schematics with
estimated wire loads. That run ended in SIGNOFF OPEN for signoff/junwell.toml and
signoff/crossings.toml and SIGNOFF PASS for signoff/ring.toml, and took 34 minutes on eight
cores. Every row of the project's own (pump clock, negative pump, return pump, recovery) is in
signoff/junwell.toml, and signoff/pending lists every row and part that is not met or not
built, with its reason.

The replica ring is drawn by layout/ring.py and passes DRC in the kit's KLayout deck and in
Magic's full rules, and LVS. The schematic carries no wire estimates, so it runs about 30%
faster than the drawn ring.

![The drawn replica ring](doc/ring_layout.png)

| ring frequency | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0, extracted | 160.72 MHz | 130.53 MHz | 196.30 MHz |
| f0, schematic | 208.68 MHz | 169.64 MHz | 254.45 MHz |
| f at -1.0 V, extracted | 135.82 MHz | 107.65 MHz | 170.04 MHz |
| f at -1.0 V, schematic | 178.34 MHz | 141.69 MHz | 222.47 MHz |

The extracted figures come from the tuning bench in the same CI run. The schematic figures
come from `signoff sim signoff/junwell.toml tuning --schematic` at each corner on the same
day and netlist.

## Use

You need the sky130A kit under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog 13,
Magic, Netgen, KLayout with its Python module, GNU make, Python 3 and the sign-off command
`signoff`, which this project needs and does not contain. Set `PYTHON_EXE` to a Python that
imports `klayout.db`. Only a final line of SIGNOFF PASS from `signoff run` means that the
design is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending.

To run the lock at the typical corner and draw VBB and the ring count against time into
doc/lock_tt.png:

```
make lock-plot
```

The plot is drawn and every row is printed even when a row of the lock bench misses.

To build the controller and the ring layout, run the tests and run the sign-off on every
configuration in signoff/, then print the open items:

```
make test
```

| command | what it does |
|---|---|
| `make layout` | writes build/layout/ring.gds from layout/ring.py |
| `make layout-plot` | draws doc/ring_layout.png from that layout |
| `make crossings` | runs the block benches at the crossings and writes doc/crossings_table.rst |

| configuration | what it holds |
|---|---|
| signoff/junwell.toml | every locked row and the project's own rows at tt, ss_cold and ff_hot, with the extracted ring |
| signoff/ring.toml | DRC, LVS and the drop of the drawn ring alone |
| signoff/crossings.toml | the block benches at the crossings of the specification's ranges |

`.ci/run` installs what the tests need and runs `make test` from a clean tree.
