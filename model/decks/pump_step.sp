Pump steps at one rate and well level

@PRELUDE@

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Start the rate code and both pumps together through controller buffers
von on_src 0 pwl(0 0 100n 0 100.2n {vdd})
ron on_src on_in 50
voff off_src 0 0
roff off_src off_in 50
xrate0 @RATE0@ 0 0 vdd vdd rate0 sky130_fd_sc_hd__buf_2
xrate1 @RATE1@ 0 0 vdd vdd rate1 sky130_fd_sc_hd__buf_2
xrate2 @RATE2@ 0 0 vdd vdd rate2 sky130_fd_sc_hd__buf_2
cw_rate0 rate0 0 5f
cw_rate1 rate1 0 5f
cw_rate2 rate2 0 5f
xdn on_in 0 0 vdd vdd dn_en sky130_fd_sc_hd__buf_2
xup on_in 0 0 vdd vdd up_en sky130_fd_sc_hd__buf_2
xclamp off_in 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2

* Clock both pumps from the real pump clock
xpump_clk rate2 rate1 rate0 pump_clock vdd 0 pump_clk
cw_pump_clock pump_clock 0 10f

* Give each pump a well of its own
* The bench leakage is left out, because the model adds it.
xpump_neg pump_clock dn_en well_neg vdd 0 pump_neg
xpump_ret pump_clock up_en clamp well_ret vdd 0 pump_ret
cwell_neg well_neg 0 20p
cwell_ret well_ret 0 20p

* Hold both wells at their start levels until the pumps start
* The switches sit on the bench's well loads, outside the pumps, and open 10 ns before the
* pumps start, so no ideal part acts while a step is measured.
vstart_neg start_neg 0 @NEG_LEVEL@
vstart_ret start_ret 0 @RET_LEVEL@
vrelease release 0 pwl(0 1 90n 1 90.2n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
shold_neg well_neg start_neg release 0 hold_switch
shold_ret well_ret start_ret release 0 hold_switch

.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(pump_clock) v(well_neg) v(well_ret)
tran 50p @STOP@ 0 100p

* Read both wells at each rising clock edge
let n = 1
while n <= @RISES@
  let edge = -1
  meas tran edge when v(pump_clock)=half_supply rise=$&n
  if edge > 0
    echo "result rise_$&n $&edge"
    let level_neg = 99
    let level_ret = 99
    meas tran level_neg find v(well_neg) at=edge
    meas tran level_ret find v(well_ret) at=edge
    if level_neg < 99
      echo "result neg_$&n $&level_neg"
    end
    if level_ret < 99
      echo "result ret_$&n $&level_ret"
    end
  end
  let n = n + 1
end
.endc
.end
