Pump clock rates under mismatch

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n

* Step rate code 001, 011, 111 through controller buffers
vrate0 drive0 0 pwl(0 0 20n 0 20.2n {vdd})
vrate1 drive1 0 pwl(0 0 300n 0 300.2n {vdd})
vrate2 drive2 0 pwl(0 0 500n 0 500.2n {vdd})
xbuffer0 drive0 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xbuffer1 drive1 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xbuffer2 drive2 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Place block under test
xdut rate2 rate1 rate0 out vdd 0 pump_clk

* Load with both pump clock inputs and wire
xpump_down out vdd 0 0 vdd vdd clock_down sky130_fd_sc_hd__nand2_1
xpump_up out 0 0 0 vdd vdd clock_up sky130_fd_sc_hd__nand2_1
cwire out 0 5f

.csparam half={vdd/2}

.control
set num_threads=1
save v(out)
echo "pump_clk_mismatch: one mismatch sample, 700 ns"
tran 20p 700n 0 100p

* Measure two periods at each rate after it settles
compose window_start values 100n 360n 560n
compose window_end values 300n 500n 700n
let rates = vector(3)
let window = 0
while window < 3
  let from = window_start[window]
  let first = -1
  let last = -1
  meas tran first when v(out)=half rise=1 td=$&from > /dev/null
  meas tran last when v(out)=half rise=3 td=$&from > /dev/null
  if first < 0 or last < first or last > window_end[window]
    echo "error: no two settled periods in window $&window"
    quit 1
  end
  let rates[window] = 2e-6 / (last - first)
  let window = window + 1
end

* Report figures
let f001_mhz = rates[0]
let f011_mhz = rates[1]
let f111_mhz = rates[2]
echo "f001_mhz = $&f001_mhz"
echo "f011_mhz = $&f011_mhz"
echo "f111_mhz = $&f111_mhz"
.endc

.end
