Hold of the well with the pumps stopped

* Controller built from source by make
.model junwell_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/junwell_cosim.vvp"] delay=10p

.include spice/junwell.sp

* Solve with KLU
* It gives the same figures to five digits and runs about 15% faster on this circuit.
.options klu

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Reference clock, 20 MHz
vref ref_src 0 pulse(0 {vdd} 20n 200p 200p 24.8n 50n)
rref ref_src ref 50

* Reset, then enable
vrst rst_src 0 pwl(0 0 50n 0 50.2n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
* The control block drops the enable level once LOCK has held; the RC gives it a real edge.
venable_level en_level 0 dc 1
ben en_gate 0 v=v(en_src)*v(en_level)
ren en_gate en 200
cen en 0 1p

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
save v(vbb) v(lock) v(en)
let droop_mv = 999

* Run until LOCK rises
echo "hold: running to the first LOCK rise"
stop when v(lock) > 0.9
tran 100p 20u
let t_now = time[length(time)-1]
if t_now < 19.9u
  let t_lock = t_now

  * Keep running for two windows
  let t_fall = t_lock + 1.8u
  delete all
  stop when time > $&t_fall
  resume
  let lock_level = v(lock)[length(time)-1]
  let vbb_fall = v(vbb)[length(time)-1]
  let t_fall = time[length(time)-1]
  echo "hold: LOCK rose at $&t_lock, EN falls at $&t_fall"

  * Drop EN and hold for 10 us
  delete all
  alter venable_level dc=0
  let t_end = t_fall + 10u
  stop when time > $&t_end
  resume
  meas tran vbb_high max v(vbb) from=$&t_fall to=$&t_end
  meas tran vbb_low min v(vbb) from=$&t_fall to=$&t_end
  let droop_mv = 1e3*(vbb_high-vbb_fall)
  if vbb_fall-vbb_low > vbb_high-vbb_fall
    let droop_mv = 1e3*(vbb_fall-vbb_low)
  end
  let vbb_hold_v = vbb_fall
  echo "vbb_hold_v = $&vbb_hold_v"
  if lock_level < 0.9 or vbb_fall > -0.1
    echo "hold: LOCK was low or the well was above -0.1 V when EN fell, so the hold fails"
    let droop_mv = 999
  end
else
  echo "hold: LOCK never rose, so the hold fails"
end
echo "droop_mv = $&droop_mv"
.endc
.end
