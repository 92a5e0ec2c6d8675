Lock of the whole circuit

* Controller built from source by make
.model junwell_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/junwell_cosim.vvp"] delay=10p

.include spice/junwell.sp

* Solve with KLU
* It gives the same figures to five digits and runs about 15% faster on this circuit.
.options klu

* Ramp the supply from 0 V
* The run solves no operating point, so every node starts at 0 V as at power-up.
vsup vsupply 0 pwl(0 0 100n {vdd})
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Reference clock, 20 MHz
vref ref_src 0 pulse(0 {vdd} 20n 200p 200p 24.8n 50n)
rref ref_src ref 50

* Release reset 200 ns after the ramp, then enable
vrst rst_src 0 pwl(0 0 300n 0 300.2n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 513n 0 513.2n {vdd})
ren en_src en 50

* Lock fraction, k = 60
vhigh k_high 0 {vdd}
rk5 k_high k5 50
rk4 k_high k4 50
rk3 k_high k3 50
rk2 k_high k2 50
rk1 0 k1 50
rk0 0 k0 50

* Logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

xjunwell vdd 0 vbb ref rst_n en k5 k4 k3 k2 k1 k0
+ pcode8 pcode7 pcode6 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 pcode_valid lock limit junwell

.control
set num_threads=1
save v(vbb) v(lock) v(vsupply) i(vsup) v(xjunwell.ring_clk) v(vdd)

* List every pump junction by the way it forward-biases
* N+ nodes in the isolated p-well on VBB, p+ nodes in an n-well on VSS, n+ nodes in the
* substrate, p+ nodes in an n-well on VDD, the return pump's switched n-wells, the gate of
* each tie of both pumps, an n+ node in the isolated p-well of its coupled gate, and the
* return pump's tie wells, whose deep n-wells sit on its drives.
set below_vbb = ( xpump_neg.branch_a xpump_neg.branch_b xpump_neg.gate_na xpump_neg.gate_nb xpump_neg.park_gate xpump_neg.park_gate_n xpump_ret.clamp_gate xpump_ret.clamp_gate_n )
set above_vss = ( xpump_neg.branch_a xpump_neg.branch_b xpump_neg.gate_pa xpump_neg.gate_pb xpump_ret.share_a xpump_ret.share_b xpump_ret.gate_pa xpump_ret.gate_pb xpump_ret.gate_ta xpump_ret.gate_tb )
set below_vss = ( xpump_neg.phase_a xpump_neg.phase_b xpump_neg.phase0 xpump_neg.phase1 xpump_neg.middle0 xpump_neg.middle1 xpump_ret.drive_pa xpump_ret.drive_pb xpump_ret.nwell_a xpump_ret.nwell_b xpump_ret.pulse_a xpump_ret.pulse_b xpump_ret.hold_a xpump_ret.hold_b xpump_ret.enable_b xpump_ret.enable_b_down )
set above_vdd = ( xpump_neg.phase_a xpump_neg.phase_b xpump_neg.phase0 xpump_neg.phase1 xpump_neg.middle0 xpump_neg.middle1 xpump_neg.park_gate xpump_neg.park_gate_n xpump_ret.drive_pa xpump_ret.drive_pb xpump_ret.clamp_gate xpump_neg.tie_pa xpump_neg.tie_pb xpump_ret.tie_pa xpump_ret.tie_pb xpump_ret.tie_ta xpump_ret.tie_tb xpump_ret.tie_supply xpump_ret.pulse_a xpump_ret.pulse_b xpump_ret.enable_b )
foreach node $below_vbb $above_vss $below_vss $above_vdd
  save v(xjunwell.$node)
end
foreach gate pa pb
  save v(xjunwell.xpump_neg.tie_$gate)
end

* Stop after the second window that ends 8 us after EN
* Windows end at 8.92 and 9.82 us, so the lock rows see the settled count twice.
let run_end = 10.1u
let power_end = 8.513u
let last_point = run_end - 1n
echo "lock: running $&run_end s from a supply ramp"
tran 100p $&run_end uic

* Report the well
meas tran vbb_start find v(vbb) at=513n
let vbb_en_mv = vbb_start*1e3
meas tran vbb_min min v(vbb)
let vbb_min_v = vbb_min
meas tran vbb_end find v(vbb) at=$&last_point
let vbb_lock_v = vbb_end

* Watch every pump junction
* The worst node and the time of its worst excursion are printed beside the figure.
let fwd_worst = -1
let fwd_at = 0
set fwd_node = none
foreach node $below_vbb
  let margin = v(vbb) - v(xjunwell.$node)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "$node below VBB"
  end
end
foreach node $above_vss
  let margin = v(xjunwell.$node)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "$node above ground"
  end
end
foreach node $below_vss
  let margin = -v(xjunwell.$node)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "$node below ground"
  end
end
foreach node $above_vdd
  let margin = v(xjunwell.$node) - v(vdd)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "$node above VDD"
  end
end
foreach branch a b
  let margin = max(v(xjunwell.xpump_ret.share_$branch), v(vbb)) - v(xjunwell.xpump_ret.nwell_$branch)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "p+ above xpump_ret.nwell_$branch"
  end
end
foreach gate pa pb
  let margin = v(xjunwell.xpump_neg.gate_$gate) - v(xjunwell.xpump_neg.tie_$gate)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "xpump_neg.tie_$gate below its gate"
  end
end
foreach gate pa pb ta tb
  let margin = v(xjunwell.xpump_ret.gate_$gate) - v(xjunwell.xpump_ret.tie_$gate)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "xpump_ret.tie_$gate below its gate"
  end
end
foreach gate pa tb
  let margin = v(xjunwell.xpump_ret.gate_$gate) - v(xjunwell.xpump_ret.drive_pa)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "tie well of xpump_ret.gate_$gate above xpump_ret.drive_pa"
  end
end
foreach gate pb ta
  let margin = v(xjunwell.xpump_ret.gate_$gate) - v(xjunwell.xpump_ret.drive_pb)
  meas tran peak max margin from=513n to=$&run_end
  meas tran peak_at max_at margin from=513n to=$&run_end
  if peak > fwd_worst
    let fwd_worst = peak
    let fwd_at = peak_at
    set fwd_node = "tie well of xpump_ret.gate_$gate above xpump_ret.drive_pb"
  end
end
let fwd_mv = 1e3*fwd_worst
let fwd_at_us = 1e6*fwd_at
echo "lock: worst junction $fwd_node by $&fwd_mv mV at $&fwd_at_us us"

* Report the zero-bias ring rate seen during the first count
meas tran tring_a when v(xjunwell.ring_clk)=0.9 rise=20
meas tran tring_b when v(xjunwell.ring_clk)=0.9 rise=60
let f0_mhz = 40/(tring_b-tring_a)/1e6

* Report calibration power from enable to 8 us after it
let psupply = -v(vsupply)*i(vsup)
meas tran supply_power avg psupply from=513n to=$&power_end
let power_mw = supply_power*1e3

let en_us = 0.513
echo "vbb_en_mv = $&vbb_en_mv"
echo "vbb_min_v = $&vbb_min_v"
echo "vbb_lock_v = $&vbb_lock_v"
echo "f0_mhz = $&f0_mhz"
echo "power_mw = $&power_mw"
echo "en_us = $&en_us"
echo "fwd_mv = $&fwd_mv"

* Keep the well for the datasheet plot
wrdata lock_vbb.txt v(vbb)

* Report the first rise of LOCK
meas tran lock_rise when v(lock)=0.9 rise=1
let lock_rise_us = lock_rise*1e6 - en_us
echo "lock_rise_us = $&lock_rise_us"
.endc
.end
