Return pump stop bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Clock at 50 MHz through the kit multiplexer that selects the pump clock
* The pump's clock pin thus sees the output stage that drives it in the top cell. Rising edges
* cross half supply at the source at 105.1 ns and every 20 ns after.
vclock clock_src 0 pulse(0 {vdd} 105n 200p 200p 9.8n 20n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clock_ideal sky130_fd_sc_hd__buf_2
xselect clock_ideal 0 0 0 0 vdd vdd clk sky130_fd_sc_hd__mux2_1

* Drive enable and clamp through kit buffers
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable_in 50
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vclamp clamp_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rclamp clamp_src clamp_in 50
xclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Load with the logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

* Hold the well at -0.45 V until the pump starts
vstart start 0 -0.45
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold vbb start release 0 bench_switch

* Place block under test
xdut clk en clamp vbb vdd_block 0 pump_ret

* Pass the supply level to the control block
.csparam supply_level={vdd}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(en) v(clk) v(vbb) v(vdd_block)
+ v(xdut.share_a) v(xdut.share_b) v(xdut.gate_pa) v(xdut.gate_pb)
+ v(xdut.gate_ta) v(xdut.gate_tb) v(xdut.drive_pa) v(xdut.drive_pb) v(xdut.nwell_a) v(xdut.nwell_b)
+ v(xdut.clamp_gate) v(xdut.clamp_gate_n)
+ v(xdut.tie_pa) v(xdut.tie_pb) v(xdut.tie_ta) v(xdut.tie_tb) v(xdut.tie_supply)
+ v(xdut.run) v(xdut.run_up) v(xdut.run_down) v(xdut.stop) v(xdut.stop_up)
+ v(xdut.pulse_a) v(xdut.pulse_b) v(xdut.hold_a) v(xdut.hold_b) v(xdut.enable_b) v(xdut.enable_b_down)

* Declare figures that outlive one run
let fwd_worst = -1
let stop_count = 10
let stop_index = 0
let stop_time = 0
let stop_end = 0
let restart_time = 0
let restart_end = 0
let edge_time = 0
let run_end = 0
let from_time = 0
let to_time = 0
let en_at = -1
let edge_at = -1
let lead_ns = 0
let fwd_stop = 0
let edge_offset = 0
let failures = 0
let lead = vector(10)
let lead[0] = 0
let lead[1] = 0.15n
let lead[2] = 0.3n
let lead[3] = 0.45n
let lead[4] = 0.6n
let lead[5] = 0.75n
let lead[6] = 0.9n
let lead[7] = 1.05n
let lead[8] = 1.2n
let lead[9] = 1.5n

* Stop the pump just before each clock edge
* One run stops it before ten falling edges of the clock, while drive a is low in its pulse,
* and one before ten rising edges, while drive b is. EN rises every 120 ns and falls at a set
* lead before the falling edge 75 ns later or the rising edge 85 ns later, so each stop follows
* three or four cycles of pumping and at least 35 ns at rest follow it, in which the ties
* close. The leads at the source run from 0 to 1.5 ns, and each stop reports its lead at the
* pins, from EN to the clock edge at half supply. The watch is that of the pump bench, the nodes
* of the clock gates included, and covers the whole run with the restarts after each stop.
* The largest step is 25 ps. At tt the figure was 62.3, 66.8 and 69.3 mV with 50, 25 and
* 12.5 ps (runs of 2026-12-25 on the circuit of commit 1b966f0), so halving this step moves
* it by about 2.5 mV.
foreach edge 0 1
  if $edge eq 0
    let edge_offset = 0
    set edge_name = falling
  else
    let edge_offset = 10n
    set edge_name = rising
  end
  echo "pump_ret_stop: ten stops before a $edge_name clock edge"
  set points = ( 0 0 100n 0 100.2n $&supply_level )
  let stop_index = 0
  while stop_index < stop_count
    let edge_time = 175.1n + edge_offset + 120n*stop_index
    let stop_time = edge_time - lead[stop_index] - 0.1n
    let stop_end = stop_time + 0.2n
    let restart_time = 220n + 120n*stop_index
    let restart_end = restart_time + 0.2n
    set points = ( $points $&stop_time $&supply_level $&stop_end 0 $&restart_time 0 $&restart_end $&supply_level )
    let stop_index = stop_index + 1
  end
  let run_end = 100n + 120n*stop_count
  alter @venable[pwl] = [ $points ]
  tran 25p $&run_end 0 25p

  * Watch the junctions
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

  * Report each stop
  let stop_index = 0
  while stop_index < stop_count
    let edge_time = 175.1n + edge_offset + 120n*stop_index
    let from_time = edge_time - 2n
    let to_time = 220n + 120n*stop_index
    let en_at = -1
    let edge_at = -1
    meas tran en_at when v(en)=half_supply fall=1 from=$&from_time
    if $edge eq 0
      meas tran edge_at when v(clk)=half_supply fall=1 from=$&en_at
    else
      meas tran edge_at when v(clk)=half_supply rise=1 from=$&en_at
    end
    if edge_at > en_at
      let lead_ns = (edge_at - en_at)*1e9
      meas tran fwd_stop max forward from=$&from_time to=$&to_time
      let fwd_stop_mv = fwd_stop*1e3
      echo "pump_ret_stop: EN falls $&lead_ns ns before the $edge_name edge, largest forward voltage $&fwd_stop_mv mV"
    else
      echo "error: no clock edge after EN fell at stop $&stop_index"
      let failures = failures + 1
    end
    let stop_index = stop_index + 1
  end
  meas tran fwd_run max forward from=100n to=$&run_end
  let fwd_worst = max(fwd_worst, fwd_run)
end

if failures > 0
  echo "error: $&failures stops could not be measured"
  let fwd_worst = 1
end
let fwd_mv = fwd_worst*1e3
echo "fwd_mv = $&fwd_mv"
.endc
.end
