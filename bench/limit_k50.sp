Whole circuit with K = 50

* Controller built from source by make
.model junwell_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/junwell_cosim.vvp"] delay=10p

.include spice/junwell.sp

* Solve with KLU and bypass quiet devices
* Bypass skips a device whose terminals have not moved and saves about 30%. It moves the
* pump's junction peaks by a few millivolts, so the benches of CI don't use it, but this run
* outside CI reads only LIMIT, LOCK and the well.
.options klu bypass=1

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
ren en_src en 50

* Lock fraction, k = 50 = 110010
* The loop model puts this target 2 to 3 counts below the count at the negative pump's floor
* at tt, so the controller raises LIMIT once the count stops moving, or LOCK where the floor
* reads within 2 counts of the target.
vhigh k_high 0 {vdd}
rk5 k_high k5 50
rk4 k_high k4 50
rk3 0 k3 50
rk2 0 k2 50
rk1 k_high k1 50
rk0 0 k0 50

* Logic-region well and its leakage
cwell vbb 0 20p
bleak 0 vbb i=10n*tanh(-v(vbb)/50m)

xjunwell vdd 0 vbb ref rst_n en k5 k4 k3 k2 k1 k0
+ pcode8 pcode7 pcode6 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 pcode_valid lock limit junwell

.control
set num_threads=1
save v(vbb) v(limit) v(lock) v(xjunwell.dn_en)
echo "limit_k50: running 26 us"
tran 100p 26u

* Report the well
meas tran vbb_min min v(vbb)
let vbb_min_v = vbb_min
meas tran vbb_end find v(vbb) at=26u
let vbb_end_v = vbb_end
echo "vbb_min_v = $&vbb_min_v"
echo "vbb_end_v = $&vbb_end_v"

* Report LIMIT, LOCK and the last pump window
meas tran limit_rise when v(limit)=0.9 rise=1
let limit_rise_us = limit_rise*1e6 - 0.1
echo "limit_rise_us = $&limit_rise_us"
meas tran lock_high max v(lock) from=100n to=26u
let lock_max_v = lock_high
echo "lock_max_v = $&lock_max_v"

* Number the tracking window whose decision raised LIMIT
* The first tracking window ends 1.27 us after EN and each window lasts 0.9 us.
let limit_window = floor((limit_rise_us - 1.27) / 0.9 + 0.5)
echo "limit_window = $&limit_window"
meas tran pump_last when v(xjunwell.dn_en)=0.9 fall=last
let pump_last_us = pump_last*1e6 - 0.1
echo "pump_last_us = $&pump_last_us"

wrdata limit_k50_vbb.txt v(vbb) v(limit) v(lock)
.endc
.end
