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
| pump clock | spice/pump_clk.sp | current-starved ring divided by two in a hand-built flop, at 15, 33 and 50 MHz with a 50% duty cycle |
| negative pump | spice/pump_neg.sp | one-stage Dickson with charge-transfer switches and held flying plates |
| return pump | spice/pump_ret.sp | switched capacitor toward ground through switches in n-wells of their own, and the zero clamp |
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

The datasheet in doc/datasheet.rst gives the start-up sequence, the range of K, every row with
its figure at each corner, the loop model and the controller's bench and flow.
doc/crossings.rst gives the block benches at the crossings of the specification's ranges,
doc/run_times.rst the ngspice run times, doc/design_review.rst the review's cases with the
runs that cover them, and doc/failures.rst each design failure with its cause and fix.

![VBB and the ring count during the lock at tt](doc/lock_tt.png)

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| lock: late error, K = 60 | at most 2 counts | 1 | 0 | 1 | met |
| lock time | at most 8 us (stretch 5 us) | 3.01 us | 3.91 us | 3.91 us | met |
| PCODE | 64 to 255 | 129 | 104 | 156 |  |
| calibration power, analog blocks and buffers, EN to 8 us | at most 0.5 mW at tt | 0.152 mW | 0.114 mW | 0.211 mW | met |
| tuning: drop at -1.0 V | at least 8% (stretch 15%) | 15.5% | 17.5% | 13.4% | met, stretch missed at ff_hot |
| matching: sigma/mean of f0, 30 samples | at most 1.0% | 0.32% |  |  | met |
| hold: droop in 10 us at 85 C | at most 20 mV | 5.5 mV | 5.1 mV | 7.4 mV | met |
| ring start-up | at most 50 ns | 12.6 ns | 15.5 ns | 10.3 ns | met |
| pump clock start-up | at most 200 ns | 78.9 ns | 84.7 ns | 85.7 ns | met |
| agreement: model minus transistors, late count | within 2 counts at tt | 0.61 |  |  | met |
| model: worst late error of 1000 draws | at most 2 counts | 2 | 2 | 2 | met |
| controller bench: failures of 628 checks | 0, at least 100 checks | 0 |  |  | met |
| reset test: unknown output bits of 12,749 | 0, at least 10 checked | 0 |  |  | met |
| routed controller: setup and hold slack, 5% derate | at least 0 ns | 0.422, 0.124 ns |  |  | met |
| routed controller: route violations | 0 | 0 |  |  | met |
| pump junction forward voltage, whole circuit | at most 100 mV | 96.4 mV | 85.6 mV | 107.9 mV | not met at ff_hot |
| model: K sweep 0 to 63, draws with neither LOCK nor LIMIT | 0 | 0 | 0 | 0 | met |
| model: K sweep 0 to 63, LIMIT with the target within reach | 0 | 0 | 0 | 0 | met |

The controller's rows run once and stand in the tt column, and the flow's slack is the worst
over its slow and fast corners. The calibration power covers the blocks on transistors and the
controller's output buffers from EN to 8 us, and leaves out the controller's logic, which runs
in d_cosim. The datasheet's Controller section gives the flow's estimate for the logic. Every figure above comes from the run of `.ci/run` on a clean
clone of commit 1b966f0 on 2026-12-25, on eight cores, with the drawn ring's extracted netlist
and the other blocks as schematics with estimated wire loads. The whole-circuit benches ramp
the supply from 0 V, and the junction row misses at ff_hot, where the negative pump's first
release from a well at 0 V kicks one branch above ground. signoff/pending lists every row and part that is not met, with its reason.

The replica ring is drawn by layout/ring.py and passes DRC in the kit's KLayout deck and in
Magic's full rules, and LVS. Neither, as signoff runs them, finds a tap whose implant stops
flush with its end, against the kit's rules nsd.5a and psd.5a (enclosure of diffusion and
tap by implant, 0.125 um). layout/check_implants.py therefore checks those two rules each time
`make layout` draws the ring.

![The drawn replica ring](doc/ring_layout.png)

## Use

You need the tools in the table below on your PATH, the kit and the flow where `$PDK_ROOT`
and `$FLOW_HOME` point, and a Python in `$PYTHON_EXE` that imports `klayout.db`. You install the
sign-off command `signoff` on its own, because this project does not contain it.

| you need | for |
|---|---|
| GNU make | every command |
| Python 3 with the Debian package python3-venv | the project's venv |
| the sign-off command `signoff` | `make lock-plot` and `make test` |
| ngspice 45 with d_cosim | `make lock-plot` and `make test` |
| Icarus Verilog 13, as `iverilog` and `vvp` | `make lock-plot` and `make test` |
| Magic and Netgen | `make lock-plot` and `make test` |
| KLayout, with its Python module in `$PYTHON_EXE` | `make lock-plot` and `make test` |
| the sky130A kit in `$PDK_ROOT/sky130A` | `make lock-plot` and `make test` |
| OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD and Yosys | `make test` |

Before a long run starts, make checks that each of these is there. When one is missing, the
command stops within seconds and names it.

make creates the project's venv in build/venv from requirements.txt the first time a command
needs it, and makes it again when requirements.txt changes. The first time, pip fetches the
packages from the package index. The layout scripts run in `$PYTHON_EXE`, and the venv holds a
klayout module of its own for their tests. Every other Python
script of the project runs in the venv, and so does each script that `signoff` starts for a
bench.

Only a final line of SIGNOFF PASS from `signoff run` means that the design is signed off.
SIGNOFF OPEN means that every failing item is listed in signoff/pending.

To run the lock at the typical corner and draw VBB and the ring count against time into
doc/lock_tt.png:

```
make lock-plot
```

The lock at tt took 10.3 minutes of ngspice on one thread in the CI run of commit 2941465,
held to two cores. The plot is drawn and every row is printed even when a row of the lock bench
misses.

To build the controller and the ring layout, run the tests and run the sign-off on every
configuration in signoff/, then print the open items:

```
make test
```

| command | what it does |
|---|---|
| `make layout` | writes build/layout/ring.gds from layout/ring.py and checks its implant enclosures |
| `make layout-plot` | draws doc/ring_layout.png from that layout |
| `make crossings` | runs the block benches at the crossings and writes doc/crossings_table.rst |
| `make model-plots` | runs the model bench at every corner on the extracted and the schematic ring, and draws doc/ring_rate.png and doc/model_error.png |
| `make plots` | draws every plot of the datasheet |
| `make results-table RUN="..."` | writes doc/results_table.rst from the last `signoff run` in build/signoff |
| `make zero-k` | runs the whole circuit with K = 0 at ff_hot for 20 us |
| `make limit-k50` | runs the whole circuit with K = 50 at tt for 26 us, a target just beyond the well's reach |
| `make hold-phase` | runs the pumps alone, stops them at six phases of the pump clock and holds the well for 10 us at 85 C, at tt and ff_hot |
| `make crossings-lock` | locks the whole circuit at ss_cold_rc_low and ff_hot_rc_high_low_supply, where the pump clock leaves its band |
| `make venv` | makes the venv in build/venv from requirements.txt |
| `bash flow/run.sh` | takes the controller through the OpenROAD flow into build/flow |

| configuration | what it holds |
|---|---|
| signoff/junwell.toml | every locked row and the project's own rows at tt, ss_cold and ff_hot, with the extracted ring |
| signoff/ring.toml | DRC, LVS and the drop of the drawn ring alone |
| signoff/crossings.toml | the block benches at the crossings of the specification's ranges |

`.ci/run` installs what the tests need and runs `make test` from a clean tree. Held to two
cores on a clean clone of commit 0055885 on 2026-12-26 it took 175.0 minutes, past the
project's budget of 75 minutes and past CI's two hours, where the run of commit 2941465 took
98.1 minutes (doc/run_times.rst). signoff/pending keeps this as lock_run_time.
