* Pump clock bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Step rate code 000, 001, 011, 111, then start and stop it at ten phases
* Each stop lands at a later phase of the output than the one before, six at 111 in slots
* of 200 ns and four at 001 in slots of 350 ns, each long enough for the last pulse at the
* slowest crossing to end. The start and stop times are listed again in the control block
* below.
vrate0 drive0 0 pwl(0 0 0.4u 0 0.4002u {vdd} 2.2u {vdd} 2.2002u 0 2.3u 0 2.3002u {vdd} 2.42u {vdd} 2.4202u 0 2.5u 0 2.5002u {vdd} 2.624u {vdd} 2.6242u 0 2.7u 0 2.7002u {vdd} 2.828u {vdd} 2.8282u 0 2.9u 0 2.9002u {vdd} 3.032u {vdd} 3.0322u 0 3.1u 0 3.1002u {vdd} 3.236u {vdd} 3.2362u 0 3.3u 0 3.3002u {vdd} 3.44u {vdd} 3.4402u 0 3.5u 0 3.5002u {vdd} 3.63u {vdd} 3.6302u 0 3.85u 0 3.8502u {vdd} 3.997u {vdd} 3.9972u 0 4.2u 0 4.2002u {vdd} 4.364u {vdd} 4.3642u 0 4.55u 0 4.5502u {vdd} 4.731u {vdd} 4.7312u 0)
vrate1 drive1 0 pwl(0 0 1.4u 0 1.4002u {vdd} 2.2u {vdd} 2.2002u 0 2.3u 0 2.3002u {vdd} 2.42u {vdd} 2.4202u 0 2.5u 0 2.5002u {vdd} 2.624u {vdd} 2.6242u 0 2.7u 0 2.7002u {vdd} 2.828u {vdd} 2.8282u 0 2.9u 0 2.9002u {vdd} 3.032u {vdd} 3.0322u 0 3.1u 0 3.1002u {vdd} 3.236u {vdd} 3.2362u 0 3.3u 0 3.3002u {vdd} 3.44u {vdd} 3.4402u 0)
vrate2 drive2 0 pwl(0 0 1.8u 0 1.8002u {vdd} 2.2u {vdd} 2.2002u 0 2.3u 0 2.3002u {vdd} 2.42u {vdd} 2.4202u 0 2.5u 0 2.5002u {vdd} 2.624u {vdd} 2.6242u 0 2.7u 0 2.7002u {vdd} 2.828u {vdd} 2.8282u 0 2.9u 0 2.9002u {vdd} 3.032u {vdd} 3.0322u 0 3.1u 0 3.1002u {vdd} 3.236u {vdd} 3.2362u 0 3.3u 0 3.3002u {vdd} 3.44u {vdd} 3.4402u 0)

* Drive the rate pins through controller buffers
xbuffer0 drive0 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xbuffer1 drive1 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xbuffer2 drive2 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Place block under test
xdut rate2 rate1 rate0 out vdd_block 0 pump_clk

* Load with both pump clock inputs and wire
cnegative_clock out 0 3f ; estimated clock input of the negative pump, 0.38 um2 of thin gate
creturn_clock out 0 16f ; estimated clock input of the return pump, 2.0 um2 of thin gate and a clock gate's diffusions
cwire out 0 5f

* Pass the switching threshold to the control block
.csparam half={vdd/2}

.control
set num_threads=1
save v(out) v(rate0) v(vdd_block) i(vsense)
echo "pump_clk: running 4.9 us, idle, three rates and ten stops"
tran 20p 4.9u 0 100p
echo "pump_clk: measuring rates"
let failures = 0

* Find enable edge at the rate0 pin
let enable = -1
meas tran enable when v(rate0)=half rise=1 > /dev/null
if enable < 0
  echo "pump_clk: error: no enable edge"
  let failures = failures + 1
end

* Count output crossings while idle at 000
let high = v(out) gt half
let points = length(high)
let before = time[1,points-1] lt enable
let changes = abs(high[1,points-1] - high[0,points-2]) * before
let idle_edges = mean(changes) * (points - 1)

* Find first output rises after enable
let rise1 = -1
let rise2 = -1
let rise3 = -1
let rise4 = -1
let rise5 = -1
let rise6 = -1
meas tran rise1 when v(out)=half rise=1 td=0.4u > /dev/null
meas tran rise2 when v(out)=half rise=2 td=0.4u > /dev/null
meas tran rise3 when v(out)=half rise=3 td=0.4u > /dev/null
meas tran rise4 when v(out)=half rise=4 td=0.4u > /dev/null
meas tran rise5 when v(out)=half rise=5 td=0.4u > /dev/null
meas tran rise6 when v(out)=half rise=6 td=0.4u > /dev/null

* Measure settled periods and high phases
* Each window holds four whole periods. The list gives its start and the end of its rate.
compose window_start values 0.8u 1.55u 1.95u
compose window_end values 1.4u 1.8u 2.2u
let periods = vector(3)
let duty = vector(3)
let high_phase = vector(3)
let window = 0
while window < 3
  let from = window_start[window]
  let rising = vector(5)
  let falling = vector(4)
  let n = 1
  while n <= 5
    let edge = -1
    meas tran edge when v(out)=half rise=$&n td=$&from > /dev/null
    let rising[n-1] = edge
    let n = n + 1
  end
  let first = rising[0]
  let n = 1
  while n <= 4
    let edge = -1
    meas tran edge when v(out)=half fall=$&n td=$&first > /dev/null
    let falling[n-1] = edge
    let n = n + 1
  end
  if first < 0 or rising[4] < 0 or rising[4] > window_end[window] or falling[3] < 0
    echo "pump_clk: error: no four settled periods in window $&window"
    let failures = failures + 1
    let rising[4] = rising[0] + 1
  end
  let periods[window] = (rising[4] - rising[0]) / 4
  let high_phase[window] = (falling[0] + falling[1] + falling[2] + falling[3] - rising[0] - rising[1] - rising[2] - rising[3]) / 4
  let duty[window] = high_phase[window] / periods[window] * 100
  let window = window + 1
end
let period001 = periods[0]
let f001 = 1e-6 / periods[0]
let f011 = 1e-6 / periods[1]
let f111 = 1e-6 / periods[2]

* Measure supply power over the 111 window
let start111 = -1
let stop111 = -1
meas tran start111 when v(out)=half rise=1 td=1.95u > /dev/null
meas tran stop111 when v(out)=half rise=5 td=1.95u > /dev/null
let supply_power = v(vdd_block) * i(vsense)
let power111 = -1
if start111 > 0 and stop111 > start111
  meas tran power111 avg supply_power from=start111 to=stop111 > /dev/null
end

* Find first period within 5% of settled
let first_period = rise2 - rise1
let first_period_error = (first_period - period001) / period001 * 100
let pump_clock = -1
if rise6 < 0
  echo "pump_clk: error: fewer than six output rises at 001"
  let failures = failures + 1
else
  if abs(rise6 - rise5 - period001) le 0.05 * period001
    let pump_clock = rise6 - enable
  end
  if abs(rise5 - rise4 - period001) le 0.05 * period001
    let pump_clock = rise5 - enable
  end
  if abs(rise4 - rise3 - period001) le 0.05 * period001
    let pump_clock = rise4 - enable
  end
  if abs(rise3 - rise2 - period001) le 0.05 * period001
    let pump_clock = rise3 - enable
  end
  if abs(rise2 - rise1 - period001) le 0.05 * period001
    let pump_clock = rise2 - enable
  end
end
if pump_clock < 0
  echo "pump_clk: error: no period within 5% in the first five"
  let failures = failures + 1
end

* Measure shortest high pulse after every stop
* A stop at 111 is judged against the settled high phase at 111, and one at 001 against 001.
echo "pump_clk: measuring stops"
compose stop_start values 2.3u 2.5u 2.7u 2.9u 3.1u 3.3u 3.5u 3.85u 4.2u 4.55u
compose stop_time values 2.42u 2.624u 2.828u 3.032u 3.236u 3.44u 3.63u 3.997u 4.364u 4.731u
compose stop_until values 2.495u 2.695u 2.895u 3.095u 3.295u 3.495u 3.845u 4.195u 4.545u 4.895u
compose stop_window values 2 2 2 2 2 2 0 0 0 0
let runt = 1000
let stop = 0
while stop < 10
  let from = stop_start[stop]
  let until = stop_until[stop]
  let last_fall = -1
  let last_rise = -1
  let resting = -1
  let stop_at = stop_time[stop]
  let next_fall = -1
  let next_rise = -1
  meas tran last_fall when v(out)=half fall=LAST from=$&from to=$&until > /dev/null
  meas tran resting find v(out) at=$&until > /dev/null
  if last_fall > from
    meas tran last_rise when v(out)=half rise=LAST from=$&from to=$&last_fall > /dev/null
  end
  if last_rise < from or resting > half
    echo "pump_clk: error: stop $&stop gave no whole pulse or did not stop"
    let failures = failures + 1
  else
    let pulse = (last_fall - last_rise) / high_phase[stop_window[stop]] * 100
    if last_fall > stop_at
      meas tran next_fall when v(out)=half fall=1 td=$&stop_at > /dev/null
      meas tran next_rise when v(out)=half rise=LAST from=$&from to=$&next_fall > /dev/null
      let first_pulse = (next_fall - next_rise) / high_phase[stop_window[stop]] * 100
      if first_pulse < pulse
        let pulse = first_pulse
      end
    end
    echo "pump_clk: stop $&stop shortest high pulse after the stop $&pulse %"
    if pulse < runt
      let runt = pulse
    end
  end
  let stop = stop + 1
end

* Stop on any missing figure
if failures > 0
  echo "pump_clk: error: $&failures figures could not be measured"
  quit 1
end

* Report figures
let f001_mhz = f001
let f011_mhz = f011
let f111_mhz = f111
let duty001_pct = duty[0]
let duty011_pct = duty[1]
let duty111_pct = duty[2]
let pump_clock_ns = pump_clock * 1e9
let first_period_error_pct = first_period_error
let power_uw = power111 * 1e6
let runt_pct = runt
echo "f001_mhz = $&f001_mhz"
echo "f011_mhz = $&f011_mhz"
echo "f111_mhz = $&f111_mhz"
echo "duty001_pct = $&duty001_pct"
echo "duty011_pct = $&duty011_pct"
echo "duty111_pct = $&duty111_pct"
echo "pump_clock_ns = $&pump_clock_ns"
echo "first_period_error_pct = $&first_period_error_pct"
echo "power_uw = $&power_uw"
echo "idle_edges = $&idle_edges"
echo "runt_pct = $&runt_pct"
.endc

.end
