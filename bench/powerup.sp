Pumps after a supply ramp

* Ramp the supply from 0 V
* The control block sets the ramp of each run. No operating point is solved, so every node
* starts at 0 V, as at power-up.
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 100n

* Drive the controller outputs through kit buffers
* The clamp is closed from power-up until PCODE is latched. The negative pump's window runs
* at rate 111 and the return pump's window after it at rate 001, so rate 0 is high in both.
vclamp clamp_src 0 pwl(0 {vdd} 1 {vdd})
rclamp clamp_src clamp_in 50
xclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
vdown down_src 0 0
rdown down_src down_in 50
xdown down_in 0 0 vdd vdd dn_en sky130_fd_sc_hd__buf_2
xrate1 down_in 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 down_in 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2
vup up_src 0 0
rup up_src up_in 50
xup up_in 0 0 vdd vdd up_en sky130_fd_sc_hd__buf_2
vslow slow_src 0 0
rslow slow_src slow_in 50
xrate0 slow_in 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2

* Place the pump clock and both pumps as in the macro
xpump_clk rate2 rate1 rate0 pump_clock vdd 0 pump_clk
xpump_neg pump_clock dn_en vbb vdd 0 pump_neg
xpump_ret pump_clock up_en clamp vbb vdd 0 pump_ret
cw_pump_clock pump_clock 0 10f

* Load with the logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

* Pace the time step after the long ramp
* The long ramp takes a largest step of 2 ns. From its end on this sine on an isolated node
* holds the steps near those of a 100 ps run.
vpace_gate pace_gate 0 pwl(0 0 1 0)
bpace pace 0 v=v(pace_gate)*sin(2*pi*3.3e9*time)
cpace pace 0 1p
rpace pace 0 1meg

* Pass the supply level to the control block
.csparam supply_level={vdd}

.control
set num_threads=1
save v(vdd) v(vbb) v(pump_clock)
+ v(xpump_neg.branch_a) v(xpump_neg.branch_b) v(xpump_neg.gate_pa) v(xpump_neg.gate_pb)
+ v(xpump_neg.gate_na) v(xpump_neg.gate_nb) v(xpump_neg.park_gate) v(xpump_neg.park_gate_n)
+ v(xpump_neg.phase_a) v(xpump_neg.phase_b) v(xpump_neg.phase0) v(xpump_neg.phase1)
+ v(xpump_neg.middle0) v(xpump_neg.middle1) v(xpump_neg.tie_pa) v(xpump_neg.tie_pb)
+ v(xpump_neg.release_top) v(xpump_neg.run) v(xpump_neg.run_up) v(xpump_neg.run_down)
+ v(xpump_neg.gated_top) v(xpump_neg.arm_data) v(xpump_neg.write_data)
+ v(xpump_ret.share_a) v(xpump_ret.share_b) v(xpump_ret.gate_pa) v(xpump_ret.gate_pb)
+ v(xpump_ret.gate_ta) v(xpump_ret.gate_tb) v(xpump_ret.drive_pa) v(xpump_ret.drive_pb)
+ v(xpump_ret.nwell_a) v(xpump_ret.nwell_b) v(xpump_ret.clamp_gate) v(xpump_ret.clamp_gate_n)
+ v(xpump_ret.tie_pa) v(xpump_ret.tie_pb) v(xpump_ret.tie_ta) v(xpump_ret.tie_tb) v(xpump_ret.tie_supply)
+ v(xpump_ret.run) v(xpump_ret.run_up) v(xpump_ret.run_down) v(xpump_ret.stop) v(xpump_ret.stop_up)
+ v(xpump_ret.pulse_a) v(xpump_ret.pulse_b) v(xpump_ret.hold_a) v(xpump_ret.hold_b)
+ v(xpump_ret.enable_b) v(xpump_ret.enable_b_down)

* Declare figures that outlive one run
* A vector made after a run belongs to that run's plot and is gone after the next one.
let neg_worst = -1
let ret_worst = -1
let ramp_end = 0
let en_time = 0
let clamp_open = 0
let down_on = 0
let down_off = 0
let up_on = 0
let up_off = 0
let run_end = 0
let pace_on = 0
let clamp_edge = 0
let down_on_edge = 0
let down_off_edge = 0
let up_on_edge = 0
let up_off_edge = 0

* Ramp the supply over 100 ns and over 20 us
* The macro's EN comes 413 ns after the ramp at the earliest, and the clamp opens as PCODE is
* latched 1.2 us later. The negative pump then runs one window of 400 ns at rate 111 from the
* well at 0 V and parks, and the return pump runs one window of 400 ns at rate 001. Every
* junction of both pumps is watched from EN on: the idle pumps, the first window of each,
* and the parked pumps after it.
foreach ramp 100n 20u
  echo "powerup: supply ramp over $ramp from 0 V"
  let ramp_end = $ramp
  let en_time = ramp_end + 413n
  let clamp_open = en_time + 1.2u
  let down_on = en_time + 1.3u
  let down_off = down_on + 400n
  let up_on = down_off + 400n
  let up_off = up_on + 400n
  let run_end = up_off + 300n
  let pace_on = ramp_end + 1n
  let clamp_edge = clamp_open + 0.2n
  let down_on_edge = down_on + 0.2n
  let down_off_edge = down_off + 0.2n
  let up_on_edge = up_on + 0.2n
  let up_off_edge = up_off + 0.2n
  alter @vsupply[pwl] = [ 0 0 $&ramp_end $&supply_level ]
  alter @vclamp[pwl] = [ 0 $&supply_level $&clamp_open $&supply_level $&clamp_edge 0 ]
  alter @vdown[pwl] = [ 0 0 $&down_on 0 $&down_on_edge $&supply_level $&down_off $&supply_level $&down_off_edge 0 ]
  alter @vup[pwl] = [ 0 0 $&up_on 0 $&up_on_edge $&supply_level $&up_off $&supply_level $&up_off_edge 0 ]
  alter @vslow[pwl] = [ 0 0 $&down_on 0 $&down_on_edge $&supply_level $&up_off $&supply_level $&up_off_edge 0 ]
  if ramp_end > 1u
    alter @vpace_gate[pwl] = [ 0 0 $&ramp_end 0 $&pace_on 1 ]
    tran 50p $&run_end 0 2n uic
  else
    alter @vpace_gate[pwl] = [ 0 0 1 0 ]
    tran 50p $&run_end 0 100p uic
  end

  * Report the coupled gates at EN
  meas tran neg_pa find v(xpump_neg.gate_pa) at=$&en_time
  meas tran neg_pb find v(xpump_neg.gate_pb) at=$&en_time
  meas tran ret_pa find v(xpump_ret.gate_pa) at=$&en_time
  meas tran ret_ta find v(xpump_ret.gate_ta) at=$&en_time
  echo "powerup: negative pump restore gates at $&neg_pa and $&neg_pb V at EN"
  echo "powerup: return pump restore and transfer gates a at $&ret_pa and $&ret_ta V at EN"

  * Watch the negative pump
  * N+ nodes in the p-well forward-bias below VBB, p+ nodes in the n-well on VSS above 0 V,
  * plates and drives below 0 V or above VDD, the p-well above its deep n-well, each tie's
  * gate below its restore gate or above VDD, and the data nodes of the latch writers, the
  * middle nodes of the clock gate and the release, and the tie driver's nodes, past either rail.
  let above_ground = max(max(v(xpump_neg.branch_a), v(xpump_neg.branch_b)), max(v(xpump_neg.gate_pa), v(xpump_neg.gate_pb)))
  let below_branch = max(v(vbb) - v(xpump_neg.branch_a), v(vbb) - v(xpump_neg.branch_b))
  let below_gate = max(v(vbb) - v(xpump_neg.gate_na), v(vbb) - v(xpump_neg.gate_nb))
  let below_park = max(v(vbb) - v(xpump_neg.park_gate), v(vbb) - v(xpump_neg.park_gate_n))
  let plate_out = max(max(-v(xpump_neg.phase_a), -v(xpump_neg.phase_b)), max(v(xpump_neg.phase_a), v(xpump_neg.phase_b)) - v(vdd))
  let drive_low = max(max(-v(xpump_neg.phase0), -v(xpump_neg.phase1)), max(-v(xpump_neg.middle0), -v(xpump_neg.middle1)))
  let drive_high = max(max(v(xpump_neg.phase0), v(xpump_neg.phase1)), max(v(xpump_neg.middle0), v(xpump_neg.middle1))) - v(vdd)
  let shifter_high = max(v(xpump_neg.park_gate), v(xpump_neg.park_gate_n)) - v(vdd)
  let tie_out = max(max(v(xpump_neg.gate_pa) - v(xpump_neg.tie_pa), v(xpump_neg.gate_pb) - v(xpump_neg.tie_pb)), max(v(xpump_neg.tie_pa), v(xpump_neg.tie_pb)) - v(vdd))
  let logic_high = max(max(max(v(xpump_neg.release_top), v(xpump_neg.run)), max(v(xpump_neg.run_up), v(xpump_neg.run_down))), max(v(xpump_neg.gated_top), max(v(xpump_neg.arm_data), v(xpump_neg.write_data)))) - v(vdd)
  let logic_low = -min(min(min(v(xpump_neg.release_top), v(xpump_neg.run)), min(v(xpump_neg.run_up), v(xpump_neg.run_down))), min(v(xpump_neg.gated_top), min(v(xpump_neg.arm_data), v(xpump_neg.write_data))))
  let logic_out = max(logic_high, logic_low)
  let forward_well = max(max(above_ground, below_branch), max(below_gate, below_park))
  let forward_other = max(max(plate_out, max(drive_low, drive_high)), max(max(shifter_high, v(vbb) - v(vdd)), max(tie_out, logic_out)))
  let forward = max(forward_well, forward_other)
  meas tran neg_run max forward from=$&en_time to=$&run_end
  meas tran neg_at max_at forward from=$&en_time to=$&run_end
  let neg_mv = neg_run*1e3
  let neg_us = neg_at*1e6
  echo "powerup: negative pump $&neg_mv mV at $&neg_us us"
  let neg_worst = max(neg_worst, neg_run)

  * Watch the return pump
  * P+ nodes in n-wells on VSS forward-bias above 0 V, p+ nodes of the transfer switches above
  * their switched n-wells, those n-wells and the drives below 0 V, the clamp shifter's n+
  * nodes below VBB, each tie gate below its coupled gate or above VDD, each tie well above the
  * drive that holds its deep n-well, and the nodes of the tie driver and of the clock gates
  * past either rail.
  let above_ground = max(max(max(v(xpump_ret.share_a), v(xpump_ret.share_b)), max(v(xpump_ret.gate_pa), v(xpump_ret.gate_pb))), max(v(xpump_ret.gate_ta), v(xpump_ret.gate_tb)))
  let above_well = max(max(v(xpump_ret.share_a) - v(xpump_ret.nwell_a), v(xpump_ret.share_b) - v(xpump_ret.nwell_b)), v(vbb) - min(v(xpump_ret.nwell_a), v(xpump_ret.nwell_b)))
  let drive_out = -min(min(v(xpump_ret.drive_pa), v(xpump_ret.drive_pb)), min(v(xpump_ret.nwell_a), v(xpump_ret.nwell_b)))
  let below_well = max(v(vbb) - v(xpump_ret.clamp_gate), v(vbb) - v(xpump_ret.clamp_gate_n))
  let tie_below = max(max(v(xpump_ret.gate_pa) - v(xpump_ret.tie_pa), v(xpump_ret.gate_pb) - v(xpump_ret.tie_pb)), max(v(xpump_ret.gate_ta) - v(xpump_ret.tie_ta), v(xpump_ret.gate_tb) - v(xpump_ret.tie_tb)))
  let tie_above = max(max(v(xpump_ret.tie_pa), v(xpump_ret.tie_pb)), max(max(v(xpump_ret.tie_ta), v(xpump_ret.tie_tb)), v(xpump_ret.tie_supply))) - v(vdd)
  let tie_well = max(max(v(xpump_ret.gate_pa), v(xpump_ret.gate_tb)) - v(xpump_ret.drive_pa), max(v(xpump_ret.gate_pb), v(xpump_ret.gate_ta)) - v(xpump_ret.drive_pb))
  let driver_high = max(max(max(v(xpump_ret.run), v(xpump_ret.run_up)), max(v(xpump_ret.run_down), v(xpump_ret.stop))), v(xpump_ret.stop_up)) - v(vdd)
  let driver_low = -min(min(min(v(xpump_ret.run), v(xpump_ret.run_up)), min(v(xpump_ret.run_down), v(xpump_ret.stop))), min(v(xpump_ret.stop_up), v(xpump_ret.tie_supply)))
  let tie_out = max(max(tie_below, tie_above), max(tie_well, max(driver_high, driver_low)))
  let gate_high = max(max(v(xpump_ret.pulse_a), v(xpump_ret.pulse_b)), v(xpump_ret.enable_b)) - v(vdd)
  let gate_low = -min(min(min(v(xpump_ret.pulse_a), v(xpump_ret.pulse_b)), min(v(xpump_ret.hold_a), v(xpump_ret.hold_b))), min(v(xpump_ret.enable_b), v(xpump_ret.enable_b_down)))
  let gate_out = max(gate_high, gate_low)
  let forward = max(max(max(above_ground, above_well), max(drive_out, below_well)), max(tie_out, gate_out))
  meas tran ret_run max forward from=$&en_time to=$&run_end
  meas tran ret_at max_at forward from=$&en_time to=$&run_end
  let ret_mv = ret_run*1e3
  let ret_us = ret_at*1e6
  echo "powerup: return pump $&ret_mv mV at $&ret_us us"
  let ret_worst = max(ret_worst, ret_run)
end

let fwd_neg_mv = neg_worst*1e3
let fwd_ret_mv = ret_worst*1e3
echo "fwd_neg_mv = $&fwd_neg_mv"
echo "fwd_ret_mv = $&fwd_ret_mv"
.endc
.end
