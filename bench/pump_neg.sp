Negative pump bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Clock at 50 MHz and enable through kit buffers
vclock clock_src 0 pulse(0 {vdd} 105n 200p 200p 9.8n 20n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clock_ideal sky130_fd_sc_hd__buf_2
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable_in 50
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Drive the rate code as the controller does
* EN and the rate code leave the same edge through their own buffers, so they fall together
* at any phase of the pump clock. Rate 0 and rates 1 and 2 have their own sources.
vslow slow_src 0 0
rslow slow_src slow_in 50
xrate0 slow_in 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
vfast fast_src 0 0
rfast fast_src fast_in 50
xrate1 fast_in 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 fast_in 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Run the real pump clock
* It carries the return pump's clock gate and the route as loads, as in the macro.
xpump_clk rate2 rate1 rate0 clock_real vdd 0 pump_clk
xreturn_gate clock_real 0 0 0 vdd vdd return_phase sky130_fd_sc_hd__and2_1
cw_clock_real clock_real 0 10f

* Select the clock of each run through a kit multiplexer
* Select low takes the bench clock, high the real pump clock.
vselect select_src 0 0
rselect select_src select 50
xselect clock_ideal clock_real select 0 0 vdd vdd clk sky130_fd_sc_hd__mux2_1

* Load with the logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

* Hold the well at a start level until the pump starts
vstart start 0 0
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold vbb start release 0 bench_switch

* Raise the well at the return pump's rate
* 75 kohm into 20 pF is a time constant of 1.5 us, 1.3% of the well level per 20 ns.
vraise raise 0 0
sraise vbb raise_path raise 0 bench_switch
rraise raise_path 0 75k

* Place block under test
xdut clk en vbb vdd_block 0 pump_neg

* Pass the supply level to the control block
.csparam supply_level={vdd}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(vbb) v(vdd_block) i(vsense) v(xdut.branch_a) v(xdut.branch_b)
+ v(xdut.gate_pa) v(xdut.gate_pb) v(xdut.gate_na) v(xdut.gate_nb)
+ v(xdut.park_gate) v(xdut.park_gate_n) v(clk)
let failures = 0
let fwd_worst = 0

* Declare figures that outlive one run
* A vector made after a run belongs to that run's plot and is gone after the next one.
let fwd_steady_111_mv = 0
let fwd_steady_001_mv = 0
let rise2 = 0
let fall2 = 0
let rise3 = 0
let stop_at = vector(6)
let stop_time = 0
let stop_end = 0
let run_end = 0
let phase = 0
let fwd_stop = -1

* Start from 0 V and watch every pump junction
echo "pump_neg: start from 0 V, 1 us at 50 MHz"
tran 50p 1.1u 0 100p
let below_branch_a = v(vbb) - v(xdut.branch_a)
let below_branch_b = v(vbb) - v(xdut.branch_b)
let below_gate_na = v(vbb) - v(xdut.gate_na)
let below_gate_nb = v(vbb) - v(xdut.gate_nb)
meas tran fwd1 max v(xdut.branch_a)
meas tran fwd2 max v(xdut.branch_b)
meas tran fwd3 max v(xdut.gate_pa)
meas tran fwd4 max v(xdut.gate_pb)
meas tran fwd5 max below_branch_a
meas tran fwd6 max below_branch_b
meas tran fwd7 max below_gate_na
meas tran fwd8 max below_gate_nb
let fwd_worst = max(fwd_worst, max(max(max(fwd1, fwd2), max(fwd3, fwd4)), max(max(fwd5, fwd6), max(fwd7, fwd8))))
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_000_mv = (step_first - step_last)/8*1e3
echo "step_000_mv = $&step_000_mv"

* Measure the step per cycle at -0.2 V
echo "pump_neg: step from -0.2 V"
alter vstart dc=-0.2
tran 50p 400n 0 100p
let below_branch_a = v(vbb) - v(xdut.branch_a)
let below_branch_b = v(vbb) - v(xdut.branch_b)
meas tran fwd1 max v(xdut.branch_a)
meas tran fwd2 max v(xdut.branch_b)
meas tran fwd5 max below_branch_a
meas tran fwd6 max below_branch_b
let fwd_worst = max(fwd_worst, max(max(fwd1, fwd2), max(fwd5, fwd6)))
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_020_mv = (step_first - step_last)/8*1e3
echo "step_020_mv = $&step_020_mv"

* Measure the step and power at -0.45 V
echo "pump_neg: step from -0.45 V"
alter vstart dc=-0.45
tran 50p 400n 0 100p
let below_branch_a = v(vbb) - v(xdut.branch_a)
let below_branch_b = v(vbb) - v(xdut.branch_b)
meas tran fwd1 max v(xdut.branch_a)
meas tran fwd2 max v(xdut.branch_b)
meas tran fwd5 max below_branch_a
meas tran fwd6 max below_branch_b
let fwd_worst = max(fwd_worst, max(max(fwd1, fwd2), max(fwd5, fwd6)))
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_045_mv = (step_first - step_last)/8*1e3
echo "step_045_mv = $&step_045_mv"
let block_power = v(vdd_block)*i(vsense)
meas tran supply_power avg block_power from=155n to=315n
let power_uw = supply_power*1e6
echo "power_uw = $&power_uw"

* Find the open-circuit level on a small well
echo "pump_neg: open circuit on 1 pF"
alter vstart dc=-1.0
alter cwell 1p
tran 50p 1.5u 0 100p
let below_branch_a = v(vbb) - v(xdut.branch_a)
let below_branch_b = v(vbb) - v(xdut.branch_b)
meas tran fwd1 max v(xdut.branch_a)
meas tran fwd2 max v(xdut.branch_b)
meas tran fwd5 max below_branch_a
meas tran fwd6 max below_branch_b
let fwd_worst = max(fwd_worst, max(max(fwd1, fwd2), max(fwd5, fwd6)))
meas tran voc avg v(vbb) from=1.3u to=1.5u
meas tran voc_early avg v(vbb) from=1.0u to=1.2u
let voc_v = voc
let voc_drift_mv = (voc_early - voc)*1e3
echo "voc_v = $&voc_v"
echo "voc_drift_mv = $&voc_drift_mv"

* Stop and restart the pump at three clock phases
echo "pump_neg: stop and restart from -0.45 V"
alter vstart dc=-0.45
alter cwell 20p
alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level 407n $&supply_level 407.2n 0 450n 0 450.2n $&supply_level 613n $&supply_level 613.2n 0 650n 0 650.2n $&supply_level 819n $&supply_level 819.2n 0 ]
tran 50p 900n 0 100p
let below_branch_a = v(vbb) - v(xdut.branch_a)
let below_branch_b = v(vbb) - v(xdut.branch_b)
meas tran fwd1 max v(xdut.branch_a)
meas tran fwd2 max v(xdut.branch_b)
meas tran fwd5 max below_branch_a
meas tran fwd6 max below_branch_b
let fwd_restart = max(max(fwd1, fwd2), max(fwd5, fwd6))
let fwd_restart_mv = fwd_restart*1e3
echo "fwd_restart_mv = $&fwd_restart_mv"
let fwd_worst = max(fwd_worst, fwd_restart)

let fwd_mv = fwd_worst*1e3
echo "fwd_mv = $&fwd_mv"

* Pump at -0.45 V with the real clock at rate 111
* Every junction of the block is watched from the fifth cycle on. N+ nodes in the p-well
* forward-bias below VBB, p+ nodes in the n-well above VSS.
echo "pump_neg: steady pumping at -0.45 V, real clock at rate 111"
alter vselect dc=$&supply_level
alter @vclock[pulse] = [ 0 0 105n 200p 200p 9.8n 20n ]
alter vstart dc=-0.45
alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
alter @vfast[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
tran 50p 400n 0 100p
let above = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let forward = max(max(above, below_branch), max(below_gate, below_park))
meas tran fwd_steady_fast max forward from=200n to=400n
let fwd_steady_111_mv = fwd_steady_fast*1e3
echo "fwd_steady_111_mv = $&fwd_steady_111_mv"

* Pump at -0.45 V with the real clock at rate 001
echo "pump_neg: steady pumping at -0.45 V, real clock at rate 001"
alter @vfast[pwl] = [ 0 0 1u 0 ]
tran 50p 700n 0 100p
let above = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let forward = max(max(above, below_branch), max(below_gate, below_park))
meas tran fwd_steady_slow max forward from=300n to=700n
let fwd_steady_001_mv = fwd_steady_slow*1e3
echo "fwd_steady_001_mv = $&fwd_steady_001_mv"
let fwd_steady_mv = max(fwd_steady_111_mv, fwd_steady_001_mv)
echo "fwd_steady_mv = $&fwd_steady_mv"

* Find the second clock period at rate 001
* The stop runs below repeat this start exactly, so their EN falls land at known phases.
meas tran clock_rise2 when v(clk)=half_supply rise=2 td=100n
meas tran clock_fall2 when v(clk)=half_supply fall=2 td=100n
meas tran clock_rise3 when v(clk)=half_supply rise=3 td=100n
let rise2 = clock_rise2
let fall2 = clock_fall2
let rise3 = clock_rise3
let clock_001_mhz = 1e-6/(rise3 - rise2)
let clock_001_high_ns = (fall2 - rise2)*1e9
echo "clock_001_mhz = $&clock_001_mhz"
echo "clock_001_high_ns = $&clock_001_high_ns"

* Stop at rate 001 at six phases of the clock
* EN and rate 0 fall 0.3 ns after a rise, in the middle of the high phase, 0.3 ns before
* the fall, 0.3 ns after it, in the middle of the low phase and 0.3 ns before the next rise.
echo "pump_neg: stop at rate 001 at six clock phases"
let stop_at[0] = rise2 + 0.3n
let stop_at[1] = (rise2 + fall2)/2
let stop_at[2] = fall2 - 0.3n
let stop_at[3] = fall2 + 0.3n
let stop_at[4] = (fall2 + rise3)/2
let stop_at[5] = rise3 - 0.3n
while phase < 6
  let stop_time = stop_at[phase]
  let stop_end = stop_time + 0.2n
  let run_end = stop_time + 200n
  alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level $&stop_time $&supply_level $&stop_end 0 ]
  alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level $&stop_time $&supply_level $&stop_end 0 ]
  tran 50p $&run_end 0 100p
  let above = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
  let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
  let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
  let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
  let forward = max(max(above, below_branch), max(below_gate, below_park))
  meas tran fwd_phase max forward from=$&stop_time to=$&run_end
  let fwd_phase_mv = fwd_phase*1e3
  echo "pump_neg: stop $&phase at $&stop_time s gives $&fwd_phase_mv mV"
  let fwd_stop = max(fwd_stop, fwd_phase)
  let phase = phase + 1
end
let fwd_stop_mv = fwd_stop*1e3
echo "fwd_stop_mv = $&fwd_stop_mv"

* Stop at -1.0 V and raise the well with the pump parked
* The pump runs at rate 111 from -1.0 V and stops at 300 ns. The clock runs on at rate 001
* for the return pump from 450 ns while EN stays low, and the well rises for two time
* constants, to about -0.14 V. The pumping and the stop count in fwd_deep_mv, the parked
* pump in fwd_parked_mv. A time step over 100 ps let false pulses through the clock gate.
echo "pump_neg: stop at -1.0 V, then raise the well over 3 us"
alter vstart dc=-1.0
alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level 300n $&supply_level 300.2n 0 ]
alter @vfast[pwl] = [ 0 0 100n 0 100.2n $&supply_level 300n $&supply_level 300.2n 0 ]
alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level 300n $&supply_level 300.2n 0 450n 0 450.2n $&supply_level ]
alter @vraise[pwl] = [ 0 0 450n 0 450.2n 1 ]
tran 50p 3.5u 0 100p
let above = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let forward = max(max(above, below_branch), max(below_gate, below_park))
meas tran fwd_deep max forward from=150n to=450n
meas tran fwd_parked max forward from=450n to=3.5u
meas tran vbb_stopped find v(vbb) at=450n
meas tran vbb_raised find v(vbb) at=3.5u
let fwd_deep_mv = fwd_deep*1e3
let fwd_parked_mv = fwd_parked*1e3
echo "pump_neg: well from $&vbb_stopped V to $&vbb_raised V"
echo "fwd_deep_mv = $&fwd_deep_mv"
echo "fwd_parked_mv = $&fwd_parked_mv"
.endc
.end
