* Pump clock bench

* Supply the block through a sense source
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n
vsense vdd vdd_block 0

* Step rate code 000, 001, 011, 111 through controller buffers
vrate0 drive0 0 pwl(0 0 1.2u 0 1.2002u {vdd})
vrate1 drive1 0 pwl(0 0 2.2u 0 2.2002u {vdd})
vrate2 drive2 0 pwl(0 0 2.6u 0 2.6002u {vdd})
xbuffer0 drive0 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xbuffer1 drive1 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xbuffer2 drive2 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Place block under test
xdut rate2 rate1 rate0 out vdd_block 0 pump_clk

* Load with both pump clock inputs and wire
xpump_down out vdd 0 0 vdd vdd clock_down sky130_fd_sc_hd__nand2_1
xpump_up out 0 0 0 vdd vdd clock_up sky130_fd_sc_hd__nand2_1
cwire out 0 5f

* Pass the switching threshold to the control block
.csparam half={vdd/2}

.control
set num_threads=1
save v(out) v(rate0) v(vdd_block) i(vsense)
echo "running pump clock transient"
tran 20p 3.0u 0 100p
echo "measuring"
let failures = 0

* Find enable edge at the rate0 pin
let enable = -1
meas tran enable when v(rate0)=half rise=1 > /dev/null
if enable < 0
  echo "error: no enable edge"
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
meas tran rise1 when v(out)=half rise=1 td=1.2u > /dev/null
meas tran rise2 when v(out)=half rise=2 td=1.2u > /dev/null
meas tran rise3 when v(out)=half rise=3 td=1.2u > /dev/null
meas tran rise4 when v(out)=half rise=4 td=1.2u > /dev/null
meas tran rise5 when v(out)=half rise=5 td=1.2u > /dev/null
meas tran rise6 when v(out)=half rise=6 td=1.2u > /dev/null

* Measure settled period at 001
let start001 = -1
let stop001 = -1
meas tran start001 when v(out)=half rise=1 td=1.6u > /dev/null
meas tran stop001 when v(out)=half rise=5 td=1.6u > /dev/null
if start001 < 0 or stop001 < 0 or stop001 > 2.2u
  echo "error: no settled period at 001"
  let failures = failures + 1
  let stop001 = start001 + 1
end
let period001 = (stop001 - start001) / 4
let f001 = 1e-6 / period001

* Measure settled period at 011
let start011 = -1
let stop011 = -1
meas tran start011 when v(out)=half rise=1 td=2.35u > /dev/null
meas tran stop011 when v(out)=half rise=4 td=2.35u > /dev/null
if start011 < 0 or stop011 < 0 or stop011 > 2.6u
  echo "error: no settled period at 011"
  let failures = failures + 1
  let stop011 = start011 + 1
end
let f011 = 3e-6 / (stop011 - start011)

* Measure settled period and power at 111
let start111 = -1
let stop111 = -1
meas tran start111 when v(out)=half rise=1 td=2.75u > /dev/null
meas tran stop111 when v(out)=half rise=6 td=2.75u > /dev/null
if start111 < 0 or stop111 < 0 or stop111 > 3.0u
  echo "error: no settled period at 111"
  let failures = failures + 1
  let stop111 = start111 + 1
end
let f111 = 5e-6 / (stop111 - start111)
let supply_power = v(vdd_block) * i(vsense)
meas tran power111 avg supply_power from=start111 to=stop111 > /dev/null

* Find first period within 5% of settled
let first_period = rise2 - rise1
let first_period_error = (first_period - period001) / period001 * 100
let pump_clock = -1
if rise6 < 0
  echo "error: fewer than six output rises at 001"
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
  echo "error: no period within 5% in the first five"
  let failures = failures + 1
end

* Stop on any missing figure
if failures > 0
  echo "error: $&failures figures could not be measured"
  quit 1
end

* Report figures
let f001_mhz = f001
let f011_mhz = f011
let f111_mhz = f111
let pump_clock_ns = pump_clock * 1e9
let first_period_error_pct = first_period_error
let power_uw = power111 * 1e6
echo "f001_mhz = $&f001_mhz"
echo "f011_mhz = $&f011_mhz"
echo "f111_mhz = $&f111_mhz"
echo "pump_clock_ns = $&pump_clock_ns"
echo "first_period_error_pct = $&first_period_error_pct"
echo "power_uw = $&power_uw"
echo "idle_edges = $&idle_edges"
.endc

.end
