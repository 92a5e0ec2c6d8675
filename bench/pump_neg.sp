Negative pump bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Clock at 50 MHz and enable through kit buffers
vclock clock_src 0 pulse(0 {vdd} 105n 200p 200p 9.8n 20n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable_in 50
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Load with the logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

* Hold the well at a start level until the pump starts
vstart start 0 0
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold vbb start release 0 bench_switch

* Place block under test
xdut clk en vbb vdd_block 0 pump_neg

* Pass the supply level to the control block
.csparam supply_level={vdd}

.control
set num_threads=1
save v(vbb) v(vdd_block) i(vsense) v(xdut.branch_a) v(xdut.branch_b)
+ v(xdut.gate_pa) v(xdut.gate_pb) v(xdut.gate_na) v(xdut.gate_nb)
let failures = 0
let fwd_worst = 0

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
.endc
.end
