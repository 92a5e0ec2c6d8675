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
* The return pump's clock input is an estimate, and the wire is the macro's.
xpump_clk rate2 rate1 rate0 clock_real vdd 0 pump_clk
creturn_clock clock_real 0 16f ; estimated clock input of the return pump, 2.3 um2 of thin gate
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

* Pace the time step while the pump or its clock moves
* ngspice keeps one largest step for a whole run. The restart run takes a largest step of
* 2 ns, and this sine on an isolated node holds its steps near those of a 100 ps run while
* its gate is high. The gate is low from 1 us, when the pump has parked and its clock has
* stopped, until 100 ns before the restart, and low in every other run.
vpace_gate pace_gate 0 pwl(0 0 1u 0)
bpace pace 0 v=v(pace_gate)*sin(2*pi*3.3e9*time)
cpace pace 0 1p
rpace pace 0 1meg

* Place block under test
xdut clk en vbb vdd_block 0 pump_neg

* Pass the supply level to the control block
.csparam supply_level={vdd}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(vbb) v(vdd_block) i(vsense) v(clk) v(en)
+ v(xdut.branch_a) v(xdut.branch_b) v(xdut.gate_pa) v(xdut.gate_pb) v(xdut.gate_na) v(xdut.gate_nb)
+ v(xdut.park_gate) v(xdut.park_gate_n) v(xdut.phase_a) v(xdut.phase_b) v(xdut.tie_pa) v(xdut.tie_pb)
+ v(xdut.phase0) v(xdut.phase1) v(xdut.middle0) v(xdut.middle1) v(xdut.delay1)
+ @m.xdut.xswitch_pa.msky130_fd_pr__pfet_01v8[id] @m.xdut.xswitch_pb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xswitch_na.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xswitch_nb.msky130_fd_pr__nfet_g5v0d10v5[id]
let fwd_worst = 0

* Declare figures that outlive one run
* A vector made after a run belongs to that run's plot and is gone after the next one.
let fwd_steady_111_mv = 0
let fwd_steady_001_mv = 0
let overlap_111_fc = 0
let overlap_001_fc = 0
let step_045_mv = 0
let step_045_001_mv = 0
let rise2 = 0
let fall2 = 0
let rise3 = 0
let stop_at = vector(6)
let stop_time = 0
let stop_end = 0
let run_end = 0
let phase = 0
let fwd_stop = -1
let first_pulse_ns = 0
let settled_pulse_ns = 0

* Start from 0 V and watch every pump junction
* N+ nodes in the p-well forward-bias below VBB, p+ nodes in the n-well on VSS above 0 V,
* the plates and switch drives below 0 V or above VDD, and the p-well above its deep n-well.
* Each tie's gate is an n+ node in the p-well of its restore gate and a p+ node in an n-well
* on VDD.
echo "pump_neg: start from 0 V, 1 us at 50 MHz"
tran 50p 1.1u 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_start max forward from=100n to=1.1u
let fwd_worst = max(fwd_worst, fwd_start)
let fwd_start_mv = fwd_start*1e3
echo "fwd_start_mv = $&fwd_start_mv"
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_000_mv = (step_first - step_last)/8*1e3
echo "step_000_mv = $&step_000_mv"

* Measure the step per cycle at -0.2 V
echo "pump_neg: step from -0.2 V"
alter vstart dc=-0.2
tran 50p 400n 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_shallow max forward from=100n to=400n
let fwd_worst = max(fwd_worst, fwd_shallow)
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_020_mv = (step_first - step_last)/8*1e3
echo "step_020_mv = $&step_020_mv"

* Measure the step, power and overlap at -0.45 V
* The overlap is the charge that flows from VSS into the well through the restore and the
* transfer switch of one branch at once, integrated as the smaller of the two currents in
* their reverse directions and given as the mean per cycle of the worse branch. The kit's
* drain current is a magnitude, so each is counted only while the branch lies between the
* switch's two rails, where it can flow that way alone.
echo "pump_neg: step from -0.45 V"
alter vstart dc=-0.45
tran 50p 400n 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_deep_start max forward from=100n to=400n
let fwd_worst = max(fwd_worst, fwd_deep_start)
meas tran step_first find v(vbb) at=155n
meas tran step_last find v(vbb) at=315n
let step_045_mv = (step_first - step_last)/8*1e3
echo "step_045_mv = $&step_045_mv"
let block_power = v(vdd_block)*i(vsense)
meas tran supply_power avg block_power from=155n to=315n
let power_uw = supply_power*1e6
echo "power_uw = $&power_uw"
let restore_a = @m.xdut.xswitch_pa.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_a))
let transfer_a = @m.xdut.xswitch_na.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_a) gt v(vbb))
let through_a = integ(max(0, min(restore_a, transfer_a)))
let restore_b = @m.xdut.xswitch_pb.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_b))
let transfer_b = @m.xdut.xswitch_nb.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_b) gt v(vbb))
let through_b = integ(max(0, min(restore_b, transfer_b)))
meas tran through_a_start find through_a at=155n
meas tran through_a_end find through_a at=315n
meas tran through_b_start find through_b at=155n
meas tran through_b_end find through_b at=315n
let overlap_050_fc = max(through_a_end - through_a_start, through_b_end - through_b_start)/8*1e15
echo "overlap_050_fc = $&overlap_050_fc"

* Find the open-circuit level on a small well
echo "pump_neg: open circuit on 1 pF"
alter vstart dc=-1.0
alter cwell 1p
tran 50p 1.5u 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_open max forward from=100n to=1.5u
let fwd_worst = max(fwd_worst, fwd_open)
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
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_restart max forward from=100n to=900n
let fwd_restart_mv = fwd_restart*1e3
echo "fwd_restart_mv = $&fwd_restart_mv"
let fwd_worst = max(fwd_worst, fwd_restart)

let fwd_mv = fwd_worst*1e3
echo "fwd_mv = $&fwd_mv"

* Pump at -0.45 V with the real clock at rate 111
echo "pump_neg: steady pumping at -0.45 V, real clock at rate 111"
alter vselect dc=$&supply_level
alter @vclock[pulse] = [ 0 0 105n 200p 200p 9.8n 20n ]
alter vstart dc=-0.45
alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
alter @vfast[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
tran 50p 400n 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_steady_fast max forward from=200n to=400n
let fwd_steady_111_mv = fwd_steady_fast*1e3
echo "fwd_steady_111_mv = $&fwd_steady_111_mv"
meas tran fast_rise1 when v(clk)=half_supply rise=1 td=200n
meas tran fast_rise6 when v(clk)=half_supply rise=6 td=200n
let restore_a = @m.xdut.xswitch_pa.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_a))
let transfer_a = @m.xdut.xswitch_na.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_a) gt v(vbb))
let through_a = integ(max(0, min(restore_a, transfer_a)))
let restore_b = @m.xdut.xswitch_pb.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_b))
let transfer_b = @m.xdut.xswitch_nb.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_b) gt v(vbb))
let through_b = integ(max(0, min(restore_b, transfer_b)))
meas tran through_a_start find through_a at=fast_rise1
meas tran through_a_end find through_a at=fast_rise6
meas tran through_b_start find through_b at=fast_rise1
meas tran through_b_end find through_b at=fast_rise6
let overlap_111_fc = max(through_a_end - through_a_start, through_b_end - through_b_start)/5*1e15
echo "overlap_111_fc = $&overlap_111_fc"

* Pump at -0.45 V with the real clock at rate 001
* The run holds five rises after 300 ns with the clock at 10 MHz, as at the crossing
* ff_hot_rc_high_low_supply, below its 13 MHz floor.
echo "pump_neg: steady pumping at -0.45 V, real clock at rate 001"
alter @vfast[pwl] = [ 0 0 1u 0 ]
tran 50p 820n 0 100p
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_steady_slow max forward from=300n to=820n
let fwd_steady_001_mv = fwd_steady_slow*1e3
echo "fwd_steady_001_mv = $&fwd_steady_001_mv"
let fwd_steady_mv = max(fwd_steady_111_mv, fwd_steady_001_mv)
echo "fwd_steady_mv = $&fwd_steady_mv"
meas tran slow_rise1 when v(clk)=half_supply rise=1 td=300n
meas tran slow_rise5 when v(clk)=half_supply rise=5 td=300n
meas tran slow_well1 find v(vbb) at=slow_rise1
meas tran slow_well5 find v(vbb) at=slow_rise5
let step_045_001_mv = (slow_well1 - slow_well5)/4*1e3
echo "step_045_001_mv = $&step_045_001_mv"
let restore_a = @m.xdut.xswitch_pa.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_a))
let transfer_a = @m.xdut.xswitch_na.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_a) gt v(vbb))
let through_a = integ(max(0, min(restore_a, transfer_a)))
let restore_b = @m.xdut.xswitch_pb.msky130_fd_pr__pfet_01v8[id]*(0 gt v(xdut.branch_b))
let transfer_b = @m.xdut.xswitch_nb.msky130_fd_pr__nfet_g5v0d10v5[id]*(v(xdut.branch_b) gt v(vbb))
let through_b = integ(max(0, min(restore_b, transfer_b)))
meas tran through_a_start find through_a at=slow_rise1
meas tran through_a_end find through_a at=slow_rise5
meas tran through_b_start find through_b at=slow_rise1
meas tran through_b_end find through_b at=slow_rise5
let overlap_001_fc = max(through_a_end - through_a_start, through_b_end - through_b_start)/4*1e15
echo "overlap_001_fc = $&overlap_001_fc"
let overlap_fc = max(overlap_111_fc, overlap_001_fc)
let overlap_pct = overlap_fc/(20e3*step_045_mv)*100
echo "overlap_fc = $&overlap_fc"
echo "overlap_pct = $&overlap_pct"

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
  let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
  let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
  let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
  let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
  let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
  let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
  let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
  let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
  let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
  let well_high = v(vbb) - v(vdd_block)
  let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
  let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
  let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
  let forward = max(forward_well, forward_other)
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
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_deep max forward from=150n to=450n
meas tran fwd_parked max forward from=450n to=3.5u
meas tran vbb_stopped find v(vbb) at=450n
meas tran vbb_raised find v(vbb) at=3.5u
let fwd_deep_mv = fwd_deep*1e3
let fwd_parked_mv = fwd_parked*1e3
echo "pump_neg: well from $&vbb_stopped V to $&vbb_raised V"
echo "fwd_deep_mv = $&fwd_deep_mv"
echo "fwd_parked_mv = $&fwd_parked_mv"

* Restart after 13 us stopped
* The pump runs at rate 111 from -0.45 V, stops with its clock at 400 ns and restarts at
* 13.4 us. The ordering nodes are printed just before the restart, and the first pulse of
* the ramp control of branch a is timed against the fifth.
echo "pump_neg: stop for 13 us, then restart"
alter vstart dc=-0.45
alter @vraise[pwl] = [ 0 0 1u 0 ]
alter @venable[pwl] = [ 0 0 100n 0 100.2n $&supply_level 400n $&supply_level 400.2n 0 13.4u 0 13.4002u $&supply_level ]
alter @vfast[pwl] = [ 0 0 100n 0 100.2n $&supply_level 400n $&supply_level 400.2n 0 13.4u 0 13.4002u $&supply_level ]
alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level 400n $&supply_level 400.2n 0 13.4u 0 13.4002u $&supply_level ]
alter @vpace_gate[pwl] = [ 0 1 1u 1 1.001u 0 13.3u 0 13.301u 1 ]
save v(vbb) v(vdd_block) v(clk) v(en)
+ v(xdut.branch_a) v(xdut.branch_b) v(xdut.gate_pa) v(xdut.gate_pb) v(xdut.gate_na) v(xdut.gate_nb)
+ v(xdut.park_gate) v(xdut.park_gate_n) v(xdut.phase_a) v(xdut.phase_b) v(xdut.tie_pa) v(xdut.tie_pb)
+ v(xdut.phase0) v(xdut.phase1) v(xdut.middle0) v(xdut.middle1) v(xdut.delay0) v(xdut.delay1)
+ v(xdut.end0) v(xdut.end1) v(xdut.enable_n) v(xdut.enable_latched) v(xdut.gated) v(xdut.gated_n)
tran 50p 13.8u 0 2n
let above_ground = max(max(v(xdut.branch_a), v(xdut.branch_b)), max(v(xdut.gate_pa), v(xdut.gate_pb)))
let below_branch = max(v(vbb) - v(xdut.branch_a), v(vbb) - v(xdut.branch_b))
let below_gate = max(v(vbb) - v(xdut.gate_na), v(vbb) - v(xdut.gate_nb))
let below_park = max(v(vbb) - v(xdut.park_gate), v(vbb) - v(xdut.park_gate_n))
let plate_low = max(-v(xdut.phase_a), -v(xdut.phase_b))
let plate_high = max(v(xdut.phase_a), v(xdut.phase_b)) - v(vdd_block)
let drive_low = max(max(-v(xdut.phase0), -v(xdut.phase1)), max(-v(xdut.middle0), -v(xdut.middle1)))
let drive_high = max(max(v(xdut.phase0), v(xdut.phase1)), max(v(xdut.middle0), v(xdut.middle1))) - v(vdd_block)
let shifter_high = max(v(xdut.park_gate), v(xdut.park_gate_n)) - v(vdd_block)
let well_high = v(vbb) - v(vdd_block)
let tie_out = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.tie_pa), v(xdut.tie_pb)) - v(vdd_block))
let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
let forward_other = max(max(max(plate_low, plate_high), max(drive_low, drive_high)), max(max(shifter_high, well_high), tie_out))
let forward = max(forward_well, forward_other)
meas tran fwd_resume max forward from=150n to=13.8u
let fwd_resume_mv = fwd_resume*1e3
echo "fwd_resume_mv = $&fwd_resume_mv"
meas tran restart_enable_n find v(xdut.enable_n) at=13.399u
meas tran restart_enable_latched find v(xdut.enable_latched) at=13.399u
meas tran restart_gated find v(xdut.gated) at=13.399u
meas tran restart_gated_n find v(xdut.gated_n) at=13.399u
meas tran restart_park_gate find v(xdut.park_gate) at=13.399u
meas tran restart_park_gate_n find v(xdut.park_gate_n) at=13.399u
meas tran restart_phase0 find v(xdut.phase0) at=13.399u
meas tran restart_phase1 find v(xdut.phase1) at=13.399u
meas tran restart_middle0 find v(xdut.middle0) at=13.399u
meas tran restart_middle1 find v(xdut.middle1) at=13.399u
meas tran restart_delay0 find v(xdut.delay0) at=13.399u
meas tran restart_delay1 find v(xdut.delay1) at=13.399u
meas tran restart_end0 find v(xdut.end0) at=13.399u
meas tran restart_end1 find v(xdut.end1) at=13.399u
echo "restart_enable_n_v = $&restart_enable_n"
echo "restart_enable_latched_v = $&restart_enable_latched"
echo "restart_gated_v = $&restart_gated"
echo "restart_gated_n_v = $&restart_gated_n"
echo "restart_park_gate_v = $&restart_park_gate"
echo "restart_park_gate_n_v = $&restart_park_gate_n"
echo "restart_phase0_v = $&restart_phase0"
echo "restart_phase1_v = $&restart_phase1"
echo "restart_middle0_v = $&restart_middle0"
echo "restart_middle1_v = $&restart_middle1"
echo "restart_delay0_v = $&restart_delay0"
echo "restart_delay1_v = $&restart_delay1"
echo "restart_end0_v = $&restart_end0"
echo "restart_end1_v = $&restart_end1"
meas tran first_rise when v(xdut.delay1)=half_supply rise=1 td=13.4u
meas tran first_fall when v(xdut.delay1)=half_supply fall=1 td=13.4u
meas tran settled_rise when v(xdut.delay1)=half_supply rise=5 td=13.4u
meas tran settled_fall when v(xdut.delay1)=half_supply fall=5 td=13.4u
let first_pulse_ns = (first_fall - first_rise)*1e9
let settled_pulse_ns = (settled_fall - settled_rise)*1e9
echo "first_pulse_ns = $&first_pulse_ns"
echo "settled_pulse_ns = $&settled_pulse_ns"
let first_pulse_pct = 100*first_pulse_ns/settled_pulse_ns
echo "first_pulse_pct = $&first_pulse_pct"

.endc
.end
