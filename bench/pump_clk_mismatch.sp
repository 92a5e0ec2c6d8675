Pump clock rate 001 under mismatch

* Supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 100n

* Enable rate code 001 through controller buffers
vrate0 drive0 0 pwl(0 0 20n 0 20.2n {vdd})
xbuffer0 drive0 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xbuffer1 0 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xbuffer2 0 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Place block under test
xdut rate2 rate1 rate0 out vdd 0 pump_clk

* Load with both pump clock inputs and wire
cnegative_clock out 0 3f ; estimated clock input of the negative pump, 0.38 um2 of thin gate
creturn_clock out 0 16f ; estimated clock input of the return pump, 2.0 um2 of thin gate and a clock gate's diffusions
cwire out 0 5f

.csparam half={vdd/2}

.control
set num_threads=1
save v(out)
echo "pump_clk_mismatch: one mismatch sample, 300 ns at rate 001"
tran 20p 300n 0 100p

* Measure two periods after the rate settles
let first = -1
let last = -1
meas tran first when v(out)=half rise=1 td=100n > /dev/null
meas tran last when v(out)=half rise=3 td=100n > /dev/null
if first < 0 or last < first
  echo "pump_clk_mismatch: error: no two settled periods at rate 001"
  quit 1
end

* Report figure
let f001_mhz = 2e-6 / (last - first)
echo "f001_mhz = $&f001_mhz"
.endc

.end
