Start-up of the ring and the pump clock

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Enable both oscillators at 20 ns through kit buffers
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xrate0 en_src 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xrate1 0 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 0 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2

* Ring at zero bias into a counter clock pin
rbias 0 vbb 1k
cwell vbb 0 20p
xring en ring_out vbb vdd 0 ring
xring_well vbb vdd well_junction area=400 perim=90
xbuf ring_out clk vdd 0 ring_buf

* Load the ring output with its wire in the macro
cw_ring_out ring_out 0 3f
xff clk 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

* Pump clock at its slowest rate after a long idle, into both pumps' clock inputs
xpump_clk rate2 rate1 rate0 pump_clock vdd 0 pump_clk
cnegative_clock pump_clock 0 3f ; estimated clock input of the negative pump, 0.38 um2 of thin gate
creturn_clock pump_clock 0 16f ; estimated clock input of the return pump, 2.0 um2 of thin gate and a clock gate's diffusions
cw_pump_clock pump_clock 0 10f

.control
set num_threads=1
save v(clk) v(pump_clock) v(en) v(rate0)
echo "startup: running 800 ns from the idle operating point"
tran 20p 800n
meas tran t_en when v(en)=0.9 rise=1
meas tran t_rate when v(rate0)=0.9 rise=1

* Collect the ring's rising edges
let ring_edges = 41
let ring_rise = vector(ring_edges)
let n = 1
while n <= ring_edges
  let edge = -1
  meas tran edge when v(clk)=0.9 rise=$&n
  let ring_rise[n-1] = edge
  let n = n + 1
end
let ring_final = (ring_rise[40]-ring_rise[30])/10
let ring_ns = -1
let n = 0
while n < 30
  let period = ring_rise[n+1]-ring_rise[n]
  if ring_ns < 0
    if abs(period-ring_final) <= 0.02*ring_final
      let ring_ns = (ring_rise[n+1]-t_en)*1e9
    end
  end
  let n = n + 1
end

* Collect the pump clock's rising edges
let pump_edges = 8
let pump_rise = vector(pump_edges)
let n = 1
while n <= pump_edges
  let edge = -1
  meas tran edge when v(pump_clock)=0.9 rise=$&n
  let pump_rise[n-1] = edge
  let n = n + 1
end
let pump_final = (pump_rise[7]-pump_rise[4])/3
let first_period_error_pct = 100*(pump_rise[1]-pump_rise[0]-pump_final)/pump_final
let pump_clock_ns = -1
let n = 0
while n < 4
  let period = pump_rise[n+1]-pump_rise[n]
  if pump_clock_ns < 0
    if abs(period-pump_final) <= 0.05*pump_final
      let pump_clock_ns = (pump_rise[n+1]-t_rate)*1e9
    end
  end
  let n = n + 1
end
let ring_period_ns = ring_final*1e9
let pump_clock_mhz = 1e-6/pump_final

* A figure that found no settled period fails rather than reads as fast
* Eight pump clock rises at the 13 MHz floor end near 640 ns, so 800 ns holds them.
if ring_rise[40] < 0
  echo "startup: the ring gave fewer than 41 rises"
  let ring_ns = -1
end
if pump_rise[7] < 0
  echo "startup: the pump clock gave fewer than 8 rises"
  let pump_clock_ns = -1
  let first_period_error_pct = 9999
end
if ring_ns < 0
  echo "startup: no ring period came within 2% of the final one"
  let ring_ns = 9999
end
if pump_clock_ns < 0
  echo "startup: no pump clock period came within 5% of the final one"
  let pump_clock_ns = 9999
end
echo "ring_period_ns = $&ring_period_ns"
echo "ring_ns = $&ring_ns"
echo "pump_clock_mhz = $&pump_clock_mhz"
echo "pump_clock_ns = $&pump_clock_ns"
echo "first_period_error_pct = $&first_period_error_pct"
.endc
.end
