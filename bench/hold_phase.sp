Hold droop against the phase of the pump stop

* Supply the blocks
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n

* Drive the rate code and enables as the controller does
* EN of the negative pump and rate 0 leave the same edge through their own buffers, so
* the pump stops at the phase of the pump clock where that edge lands.
vslow slow_src 0 0
rslow slow_src slow_in 50
xrate0 slow_in 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xdown slow_in 0 0 vdd vdd dn_en sky130_fd_sc_hd__buf_2
xrate1 0 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 0 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2
xup 0 0 0 vdd vdd up_en sky130_fd_sc_hd__buf_2
xclamp 0 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Place the pump clock and both pumps as in the macro
xpump_clk rate2 rate1 rate0 pump_clock vdd 0 pump_clk
xpump_neg pump_clock dn_en vbb vdd 0 pump_neg
xpump_ret pump_clock up_en clamp vbb vdd 0 pump_ret
cw_pump_clock pump_clock 0 10f

* Load with the logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

* Hold the well at -0.45 V until the pump starts
vstart start 0 -0.45
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold vbb start release 0 bench_switch

* Pass the supply level to the control block
.csparam supply_level={vdd}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(vbb) v(pump_clock)
let rise2 = 0
let fall2 = 0
let rise3 = 0
let stop_at = vector(6)
let droop = vector(6)
let phase = 0
let failures = 0

* Declare figures that outlive one run
* A vector made after a run belongs to that run's plot and is gone after the next one.
let stop_time = 0
let stop_end = 0
let run_end = 0
let vbb_stop = 0
let move = 0

* Find the clock phases at rate 001
echo "hold_phase: pumping at rate 001 from -0.45 V"
alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level ]
tran 100p 500n 0 100p
let clock_rise2 = -1
let clock_fall2 = -1
let clock_rise3 = -1
meas tran clock_rise2 when v(pump_clock)=half_supply rise=2 td=100n
meas tran clock_fall2 when v(pump_clock)=half_supply fall=2 td=100n
meas tran clock_rise3 when v(pump_clock)=half_supply rise=3 td=100n
if clock_rise2 < 0 or clock_fall2 < 0 or clock_rise3 < 0
  echo "error: the pump clock gave no second period at rate 001"
  let failures = failures + 1
  let clock_rise2 = 200n
  let clock_fall2 = 230n
  let clock_rise3 = 260n
end
let rise2 = clock_rise2
let fall2 = clock_fall2
let rise3 = clock_rise3

* Stop at six phases and hold for 10 us
* The droop is taken as the hold bench takes it, the largest move of VBB from the stop.
let stop_at[0] = rise2 + 0.3n
let stop_at[1] = (rise2 + fall2)/2
let stop_at[2] = fall2 - 0.3n
let stop_at[3] = fall2 + 0.3n
let stop_at[4] = (fall2 + rise3)/2
let stop_at[5] = rise3 - 0.3n
while phase < 6
  let stop_time = stop_at[phase]
  let stop_end = stop_time + 0.2n
  let run_end = stop_time + 10u
  alter @vslow[pwl] = [ 0 0 100n 0 100.2n $&supply_level $&stop_time $&supply_level $&stop_end 0 ]
  tran 100p $&run_end 0 100p
  let vbb_stop = 999
  let move = 999
  meas tran vbb_at_stop find v(vbb) at=$&stop_time
  meas tran vbb_high max v(vbb) from=$&stop_time to=$&run_end
  meas tran vbb_low min v(vbb) from=$&stop_time to=$&run_end
  let vbb_stop = vbb_at_stop
  let move = max(vbb_high - vbb_at_stop, vbb_at_stop - vbb_low)*1e3
  let droop[phase] = move
  echo "hold_phase: stop $&phase at $&stop_time s from $&vbb_stop V gives $&move mV"
  let phase = phase + 1
end

* Report the spread over the phases
let droop_low_mv = vecmin(droop)
let droop_high_mv = vecmax(droop)
let droop_spread_mv = droop_high_mv - droop_low_mv
if failures > 0
  let droop_spread_mv = 999
end
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_spread_mv = $&droop_spread_mv"
.endc
.end
