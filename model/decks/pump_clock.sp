Pump clock from rest at one rate

@PRELUDE@

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Drive the rate code for one window through controller buffers
von on_src 0 pwl(0 0 100n 0 100.2n {vdd} 900n {vdd} 900.2n 0)
ron on_src on_in 50
voff off_src 0 0
roff off_src off_in 50
xrate0 @RATE0@ 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xrate1 @RATE1@ 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 @RATE2@ 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2
cw_rate0 rate0 0 5f
cw_rate1 rate1 0 5f
cw_rate2 rate2 0 5f

* Keep both pumps stopped
xdn off_in 0 0 vdd vdd dn_en sky130_fd_sc_hd__buf_2
xup off_in 0 0 vdd vdd up_en sky130_fd_sc_hd__buf_2
xclamp off_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Load the clock with both pumps as in the macro
xpump_clk rate2 rate1 rate0 pump_clock vdd 0 pump_clk
cw_pump_clock pump_clock 0 10f
xpump_neg pump_clock dn_en vbb vdd 0 pump_neg
xpump_ret pump_clock up_en clamp vbb vdd 0 pump_ret
cwell vbb 0 20p

.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(pump_clock) v(rate0) v(rate1) v(rate2)
tran 50p 905n 0 100p

* Find the rate change
let start = -1
meas tran start when v(rate0)=half_supply rise=1
if start > 0
  echo "result start $&start"
end

* List the rising clock edges, at most 100
let n = 1
let edge = 0
while edge >= 0 and n <= 100
  let edge = -1
  meas tran edge when v(pump_clock)=half_supply rise=$&n
  if edge > 0
    echo "result rise_$&n $&edge"
  end
  let n = n + 1
end
.endc
.end
