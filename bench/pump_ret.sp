Return pump bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Clock at 50 MHz, enable and clamp through kit buffers
vclock clock_src 0 pulse(0 {vdd} 105n 200p 200p 9.8n 20n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clock_ideal sky130_fd_sc_hd__buf_2
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable_in 50
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vclamp clamp_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rclamp clamp_src clamp_in 50
xclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Drive the rate code as the controller does
vslow slow_src 0 0
rslow slow_src slow_in 50
xrate0 slow_in 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
vmiddle middle_src 0 0
rmiddle middle_src middle_in 50
xrate1 middle_in 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
vfast fast_src 0 0
rfast fast_src fast_in 50
xrate2 fast_in 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Run the real pump clock
* The negative pump's clock input is an estimate, and the wire is the macro's.
xpump_clk rate2 rate1 rate0 clock_real vdd 0 pump_clk
cnegative_clock clock_real 0 3f ; estimated clock input of the negative pump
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
vstart start 0 -0.05
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold vbb start release 0 bench_switch

* Place block under test through a meter
vport vbb vbb_block 0
xdut clk en clamp vbb_block vdd_block 0 pump_ret

* Pass the supply level to the control block
.csparam supply_level={vdd}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(vbb) v(vdd_block) i(vsense) i(vport) v(clk)
+ v(xdut.share_a) v(xdut.share_b) v(xdut.gate_pa) v(xdut.gate_pb)
+ v(xdut.gate_ta) v(xdut.gate_tb) v(xdut.drive_pa) v(xdut.drive_pb) v(xdut.nwell_a) v(xdut.nwell_b)
+ v(xdut.clamp_gate) v(xdut.clamp_gate_n)
+ v(xdut.tie_pa) v(xdut.tie_pb) v(xdut.tie_ta) v(xdut.tie_tb) v(xdut.tie_supply)
+ v(xdut.run) v(xdut.run_up) v(xdut.run_down) v(xdut.stop) v(xdut.stop_up)
+ v(xdut.pulse_a) v(xdut.pulse_b) v(xdut.hold_a) v(xdut.hold_b) v(xdut.enable_b) v(xdut.enable_b_down)
+ @m.xdut.xswitch_pa.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xswitch_pb.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xswitch_ta.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xswitch_tb.msky130_fd_pr__pfet_g5v0d10v5[id]

* Declare figures that outlive one run
* A vector made after a run belongs to that run's plot and is gone after the next one.
let fwd_worst = -1
let overlap_worst = -1
let overlap_pct_worst = -1
let level = 0
let cycles = 0
let from_time = 0
let to_time = 0
let step_charge = 0
let overlap_charge = 0

* Measure the step per cycle at three well levels at 50 MHz
* Each step is taken over five cycles from the second rising clock edge and given in percent of
* the start level. The pump's first pulse follows the first falling edge, because the enable is
* latched, so the first cycle of the clock is not counted. The junctions of the switches, their
* gates and wells are watched: p+ nodes in n-wells on VSS forward-bias above 0 V, p+ nodes of
* the transfer switches above their switched n-wells, those n-wells and the coupled drives
* below 0 V, and n+ nodes in the p-well below VBB. So are the ties: each tie gate below its
* coupled gate or above VDD, each tie well above the drive that holds its deep n-well, and the
* tie driver's nodes past either rail. So are the nodes of the clock gates, the pulse inputs of
* both drives, the middle nodes of their hold devices and enable_b with its pull-down, past
* either rail. The other internal nodes of the ordering logic are not watched yet. The overlap
* is the charge that flows from VSS into VBB through the restore and the transfer switch of one
* branch at once. The kit's model gives each switch's drain current as a magnitude, so its
* direction is taken from the terminal voltages.
foreach tag 005 045 100
  let level = -$tag/100
  echo "pump_ret: step from $&level V at 50 MHz"
  alter vstart dc=$&level
  tran 50p 230n 0 100p
  let step_first = -1
  let step_last = -1
  meas tran step_first find v(vbb) at=125n
  meas tran step_last find v(vbb) at=225n
  let step_pct = (step_last - step_first)/5/abs(step_first)*100
  echo "step_{$tag}_pct = $&step_pct"
  let above_ground = max(max(max(v(xdut.share_a), v(xdut.share_b)), max(v(xdut.gate_pa), v(xdut.gate_pb))), max(v(xdut.gate_ta), v(xdut.gate_tb)))
  let above_well = max(max(v(xdut.share_a) - v(xdut.nwell_a), v(xdut.share_b) - v(xdut.nwell_b)), v(vbb) - min(v(xdut.nwell_a), v(xdut.nwell_b)))
  let drive_out = -min(min(v(xdut.drive_pa), v(xdut.drive_pb)), min(v(xdut.nwell_a), v(xdut.nwell_b)))
  let below_well = max(v(vbb) - v(xdut.clamp_gate), v(vbb) - v(xdut.clamp_gate_n))
  let tie_below = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.gate_ta) - v(xdut.tie_ta), v(xdut.gate_tb) - v(xdut.tie_tb)))
  let tie_above = max(max(v(xdut.tie_pa), v(xdut.tie_pb)), max(max(v(xdut.tie_ta), v(xdut.tie_tb)), v(xdut.tie_supply))) - v(vdd_block)
  let tie_well = max(max(v(xdut.gate_pa), v(xdut.gate_tb)) - v(xdut.drive_pa), max(v(xdut.gate_pb), v(xdut.gate_ta)) - v(xdut.drive_pb))
  let driver_high = max(max(max(v(xdut.run), v(xdut.run_up)), max(v(xdut.run_down), v(xdut.stop))), v(xdut.stop_up)) - v(vdd_block)
  let driver_low = -min(min(min(v(xdut.run), v(xdut.run_up)), min(v(xdut.run_down), v(xdut.stop))), min(v(xdut.stop_up), v(xdut.tie_supply)))
  let tie_out = max(max(tie_below, tie_above), max(tie_well, max(driver_high, driver_low)))
  let gate_high = max(max(v(xdut.pulse_a), v(xdut.pulse_b)), v(xdut.enable_b)) - v(vdd_block)
  let gate_low = -min(min(min(v(xdut.pulse_a), v(xdut.pulse_b)), min(v(xdut.hold_a), v(xdut.hold_b))), min(v(xdut.enable_b), v(xdut.enable_b_down)))
  let gate_out = max(gate_high, gate_low)
  let forward = max(max(max(above_ground, above_well), max(drive_out, below_well)), max(tie_out, gate_out))
  meas tran fwd_run max forward from=100n to=230n
  let fwd_worst = max(fwd_worst, fwd_run)
  let restore_a = @m.xdut.xswitch_pa.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_a) lt 0)
  let transfer_a = @m.xdut.xswitch_ta.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_a) gt v(vbb))
  let restore_b = @m.xdut.xswitch_pb.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_b) lt 0)
  let transfer_b = @m.xdut.xswitch_tb.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_b) gt v(vbb))
  let both = max(min(restore_a, transfer_a), 0) + max(min(restore_b, transfer_b), 0)
  meas tran overlap_run integ both from=125n to=225n
  let overlap_charge = overlap_run/5
  let step_charge = 20p*abs(step_last - step_first)/5
  let overlap_fc_run = overlap_charge*1e15
  let overlap_pct_run = overlap_charge/step_charge*100
  echo "pump_ret: overlap $&overlap_fc_run fC, $&overlap_pct_run % of the step"
  let overlap_worst = max(overlap_worst, overlap_charge)
  let overlap_pct_worst = max(overlap_pct_worst, overlap_pct_run)
  if $tag eq 045
    let block_power = v(vdd_block)*i(vsense)
    meas tran supply_power avg block_power from=125n to=225n
    let power_uw = supply_power*1e6
    echo "power_uw = $&power_uw"
  end
end

* Measure the step with the real pump clock at each rate
* The clock starts from rate 0 well ahead of EN, and the step is read between rising edges
* of the pump's clock pin from the third one on, so each figure counts whole cycles of that
* rate. The latched enable starts the pump on the first falling edge, and its first whole
* cycle, which steps up to 14% more than the later ones, ends at the third rising edge.
* The runs hold five, four and two cycles at rates 111, 011 and 001, with room for a clock
* 25% slow.
alter vselect dc=$&supply_level
alter @vslow[pwl] = [ 0 0 10n 0 10.2n $&supply_level ]
foreach rate 111 011 001
  if $rate eq 111
    alter @vmiddle[pwl] = [ 0 0 10n 0 10.2n $&supply_level ]
    alter @vfast[pwl] = [ 0 0 10n 0 10.2n $&supply_level ]
    let cycles = 5
    set run_end = 320n
  end
  if $rate eq 011
    alter @vfast[pwl] = [ 0 0 1u 0 ]
    let cycles = 4
    set run_end = 400n
  end
  if $rate eq 001
    alter @vmiddle[pwl] = [ 0 0 1u 0 ]
    let cycles = 2
    set run_end = 600n
  end
  foreach tag 005 100
    let level = -$tag/100
    echo "pump_ret: step from $&level V, real clock at rate $rate"
    alter vstart dc=$&level
    tran 50p $run_end 0 100p
    let from_time = -1
    let to_time = -1
    let end_rise = cycles + 3
    meas tran from_time when v(clk)=half_supply rise=3 td=100n
    meas tran to_time when v(clk)=half_supply rise=$&end_rise td=100n
    let step_pct = 0
    if from_time > 0
      if to_time > from_time
        meas tran step_first find v(vbb) at=$&from_time
        meas tran step_last find v(vbb) at=$&to_time
        let step_pct = (step_last - step_first)/cycles/abs(step_first)*100
        let clock_mhz = cycles/(to_time - from_time)*1e-6
        echo "pump_ret: clock at $&clock_mhz MHz"
        let above_ground = max(max(max(v(xdut.share_a), v(xdut.share_b)), max(v(xdut.gate_pa), v(xdut.gate_pb))), max(v(xdut.gate_ta), v(xdut.gate_tb)))
        let above_well = max(max(v(xdut.share_a) - v(xdut.nwell_a), v(xdut.share_b) - v(xdut.nwell_b)), v(vbb) - min(v(xdut.nwell_a), v(xdut.nwell_b)))
        let drive_out = -min(min(v(xdut.drive_pa), v(xdut.drive_pb)), min(v(xdut.nwell_a), v(xdut.nwell_b)))
        let below_well = max(v(vbb) - v(xdut.clamp_gate), v(vbb) - v(xdut.clamp_gate_n))
        let tie_below = max(max(v(xdut.gate_pa) - v(xdut.tie_pa), v(xdut.gate_pb) - v(xdut.tie_pb)), max(v(xdut.gate_ta) - v(xdut.tie_ta), v(xdut.gate_tb) - v(xdut.tie_tb)))
        let tie_above = max(max(v(xdut.tie_pa), v(xdut.tie_pb)), max(max(v(xdut.tie_ta), v(xdut.tie_tb)), v(xdut.tie_supply))) - v(vdd_block)
        let tie_well = max(max(v(xdut.gate_pa), v(xdut.gate_tb)) - v(xdut.drive_pa), max(v(xdut.gate_pb), v(xdut.gate_ta)) - v(xdut.drive_pb))
        let driver_high = max(max(max(v(xdut.run), v(xdut.run_up)), max(v(xdut.run_down), v(xdut.stop))), v(xdut.stop_up)) - v(vdd_block)
        let driver_low = -min(min(min(v(xdut.run), v(xdut.run_up)), min(v(xdut.run_down), v(xdut.stop))), min(v(xdut.stop_up), v(xdut.tie_supply)))
        let tie_out = max(max(tie_below, tie_above), max(tie_well, max(driver_high, driver_low)))
        let gate_high = max(max(v(xdut.pulse_a), v(xdut.pulse_b)), v(xdut.enable_b)) - v(vdd_block)
        let gate_low = -min(min(min(v(xdut.pulse_a), v(xdut.pulse_b)), min(v(xdut.hold_a), v(xdut.hold_b))), min(v(xdut.enable_b), v(xdut.enable_b_down)))
        let gate_out = max(gate_high, gate_low)
        let forward = max(max(max(above_ground, above_well), max(drive_out, below_well)), max(tie_out, gate_out))
        meas tran fwd_run max forward from=95n to=$run_end
        let fwd_worst = max(fwd_worst, fwd_run)
        if $rate eq 001
          let restore_a = @m.xdut.xswitch_pa.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_a) lt 0)
          let transfer_a = @m.xdut.xswitch_ta.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_a) gt v(vbb))
          let restore_b = @m.xdut.xswitch_pb.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_b) lt 0)
          let transfer_b = @m.xdut.xswitch_tb.msky130_fd_pr__pfet_g5v0d10v5[id]*(v(xdut.share_b) gt v(vbb))
          let both = max(min(restore_a, transfer_a), 0) + max(min(restore_b, transfer_b), 0)
          meas tran overlap_run integ both from=$&from_time to=$&to_time
          let overlap_charge = overlap_run/cycles
          let step_charge = 20p*abs(step_last - step_first)/cycles
          let overlap_fc_run = overlap_charge*1e15
          let overlap_pct_run = overlap_charge/step_charge*100
          echo "pump_ret: overlap $&overlap_fc_run fC, $&overlap_pct_run % of the step"
          let overlap_worst = max(overlap_worst, overlap_charge)
          let overlap_pct_worst = max(overlap_pct_worst, overlap_pct_run)
        end
      end
    end
    if step_pct = 0
      echo "error: fewer clock edges than the step needs"
      let fwd_worst = 1
    end
    echo "step_{$rate}_{$tag}_pct = $&step_pct"
  end
end

let fwd_mv = fwd_worst*1e3
echo "fwd_mv = $&fwd_mv"
let overlap_fc = overlap_worst*1e15
echo "overlap_fc = $&overlap_fc"
let overlap_pct = overlap_pct_worst
echo "overlap_pct = $&overlap_pct"

* Run 4 us from -20 mV at 50 MHz and find the highest well level
* The pump runs throughout and the pump clock is left running unselected, so no clock gate is
* stopped in this run and it takes a 200 ps largest step.
echo "pump_ret: 4 us from -20 mV"
alter vselect dc=0
alter vstart dc=-0.02
tran 100p 4.1u 0 200p
meas tran vbb_max max v(vbb) from=100n to=4.1u
let vbb_max_mv = vbb_max*1e3
echo "vbb_max_mv = $&vbb_max_mv"

* Measure the leakage of the stopped pump at -1.0 V
* The well is held by the start source through the bench switch, and the pump's own
* current is read at its port with the clamp open.
echo "pump_ret: stopped at -1.0 V"
alter vstart dc=-1.0
alter @venable[pwl] = [ 0 0 1u 0 ]
alter @vrelease[pwl] = [ 0 1 1u 1 ]
tran 100p 300n 0 100p
meas tran leak avg i(vport) from=200n to=300n
let leak_na = -leak*1e9
echo "leak_na = $&leak_na"

* Close the clamp on a well at -1.0 V
echo "pump_ret: clamp from -1.0 V"
alter @vrelease[pwl] = [ 0 1 90n 1 90.2n 0 ]
alter @vclamp[pwl] = [ 0 $&supply_level 30n $&supply_level 30.2n 0 150n 0 150.2n $&supply_level ]
tran 100p 420n 0 100p
let clamp_at = -1
meas tran clamp_at when v(vbb)=-0.01 rise=1 td=150n
if clamp_at < 0
  echo "error: clamp never brought the well within 10 mV of ground"
  let clamp_at = 1
end
let clamp_ns = (clamp_at - 150n)*1e9
echo "clamp_ns = $&clamp_ns"

* Watch the clamp's level shifter as it opens and closes
* Its outputs are drains of thick PMOS on VDD and of NMOS in the isolated p-well.
let above_supply = max(v(xdut.clamp_gate), v(xdut.clamp_gate_n)) - v(vdd_block)
let below_well = max(v(vbb) - v(xdut.clamp_gate), v(vbb) - v(xdut.clamp_gate_n))
let forward = max(above_supply, below_well)
meas tran fwd_clamp max forward from=20n to=420n
let fwd_clamp_mv = fwd_clamp*1e3
echo "fwd_clamp_mv = $&fwd_clamp_mv"
.endc
.end
