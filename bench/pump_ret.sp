Return pump bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Clock at 50 MHz, enable and clamp through kit buffers
vclock clock_src 0 pulse(0 {vdd} 105n 200p 200p 9.8n 20n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
venable enable_src 0 pwl(0 0 100n 0 100.2n {vdd})
renable enable_src enable_in 50
xenable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vclamp clamp_src 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)
rclamp clamp_src clamp_in 50
xclamp clamp_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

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

.control
set num_threads=1
save v(vbb) v(vdd_block) i(vsense) i(vport) v(xdut.share_a) v(xdut.share_b)
+ v(xdut.gate_pa) v(xdut.gate_pb) v(xdut.gate_na) v(xdut.gate_nb) v(xdut.clamp_gate)

* Measure the step per cycle at three well levels
* Each step is taken over ten cycles and given in percent of the start level.
echo "pump_ret: step from -0.05 V"
tran 50p 320n 0 100p
meas tran step_first find v(vbb) at=105n
meas tran step_last find v(vbb) at=305n
let step_005_pct = (step_last - step_first)/10/abs(step_first)*100
echo "step_005_pct = $&step_005_pct"

echo "pump_ret: step from -0.45 V"
alter vstart dc=-0.45
tran 50p 320n 0 100p
meas tran step_first find v(vbb) at=105n
meas tran step_last find v(vbb) at=305n
let step_045_pct = (step_last - step_first)/10/abs(step_first)*100
echo "step_045_pct = $&step_045_pct"
let block_power = v(vdd_block)*i(vsense)
meas tran supply_power avg block_power from=105n to=305n
let power_uw = supply_power*1e6
echo "power_uw = $&power_uw"

echo "pump_ret: step from -1.0 V"
alter vstart dc=-1.0
tran 50p 320n 0 100p
meas tran step_first find v(vbb) at=105n
meas tran step_last find v(vbb) at=305n
let step_100_pct = (step_last - step_first)/10/abs(step_first)*100
echo "step_100_pct = $&step_100_pct"

* Run 4 us from -20 mV and find the highest well level
echo "pump_ret: 4 us from -20 mV"
alter vstart dc=-0.02
tran 100p 4.1u 0 200p
meas tran vbb_max max v(vbb) from=100n to=4.1u
let vbb_max_mv = vbb_max*1e3
echo "vbb_max_mv = $&vbb_max_mv"

* Measure the leakage of the stopped pump at -1.0 V
* The well is held by the start source through the bench switch, and the pump's own
* current is read at its port with the clamp open.
echo "pump_ret: stopped at -1.0 V"
alter @venable[pwl] = [ 0 0 1u 0 ]
alter @vrelease[pwl] = [ 0 1 1u 1 ]
tran 100p 600n 0 200p
meas tran leak avg i(vport) from=400n to=600n
let leak_na = -leak*1e9
echo "leak_na = $&leak_na"

* Close the clamp on a well at -1.0 V
echo "pump_ret: clamp from -1.0 V"
alter vstart dc=-1.0
alter @venable[pwl] = [ 0 0 1u 0 ]
alter @vrelease[pwl] = [ 0 1 90n 1 90.2n 0 ]
alter @vclamp[pwl] = [ 0 $&supply_level 30n $&supply_level 30.2n 0 150n 0 150.2n $&supply_level ]
tran 100p 500n 0 200p
let clamp_at = -1
meas tran clamp_at when v(vbb)=-0.01 rise=1 td=150n
if clamp_at < 0
  echo "error: clamp never brought the well within 10 mV of ground"
  let clamp_at = 1
end
let clamp_ns = (clamp_at - 150n)*1e9
echo "clamp_ns = $&clamp_ns"
.endc
.end
