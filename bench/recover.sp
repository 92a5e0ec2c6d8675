Recovery of the well from below its target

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

* Pull the well to -1.0 V after calibration, far below its target
vdeep deep 0 -1.0
vpull pull 0 pwl(0 0 1.5u 0 1.51u 1 1.75u 1 1.76u 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1k roff=1e12
spull vbb deep pull 0 bench_switch

xjunwell vdd 0 vbb ref rst_n en k5 k4 k3 k2 k1 k0
+ pcode8 pcode7 pcode6 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 pcode_valid lock limit junwell

.control
set num_threads=1
save v(vbb) v(xjunwell.ring_clk)
+ v(xjunwell.xpump_neg.branch_a) v(xjunwell.xpump_neg.branch_b)
+ v(xjunwell.xpump_neg.gate_pa) v(xjunwell.xpump_neg.gate_pb)
+ v(xjunwell.xpump_neg.gate_na) v(xjunwell.xpump_neg.gate_nb)
+ v(xjunwell.xpump_ret.share_a) v(xjunwell.xpump_ret.share_b)
+ v(xjunwell.xpump_ret.gate_pa) v(xjunwell.xpump_ret.gate_pb)
+ v(xjunwell.xpump_ret.clamp_gate) v(xjunwell.xpump_ret.clamp_gate_n)
+ v(xjunwell.xpump_neg.park_gate) v(xjunwell.xpump_neg.park_gate_n)
echo "recover: running 8.1 us"
tran 100p 8.1u

* Report the well after the pull is released
meas tran vbb_min min v(vbb)
let vbb_min_v = vbb_min
meas tran vbb_high max v(vbb) from=1.8u to=8.1u
let vbb_max_mv = vbb_high*1e3
meas tran vbb_end find v(vbb) at=8.1u
let vbb_end_v = vbb_end

* Watch every pump junction while the well rises
* The negative pump is stopped while the return pump lifts the well from -1.0 V, so its
* n+ nodes in the isolated p-well must follow VBB up and never stay below it.
meas tran above1 max v(xjunwell.xpump_neg.branch_a) from=100n to=8.1u
meas tran above2 max v(xjunwell.xpump_neg.branch_b) from=100n to=8.1u
meas tran above3 max v(xjunwell.xpump_neg.gate_pa) from=100n to=8.1u
meas tran above4 max v(xjunwell.xpump_neg.gate_pb) from=100n to=8.1u
meas tran above5 max v(xjunwell.xpump_ret.share_a) from=100n to=8.1u
meas tran above6 max v(xjunwell.xpump_ret.share_b) from=100n to=8.1u
meas tran above7 max v(xjunwell.xpump_ret.gate_pa) from=100n to=8.1u
meas tran above8 max v(xjunwell.xpump_ret.gate_pb) from=100n to=8.1u
let below_branch_a = v(vbb) - v(xjunwell.xpump_neg.branch_a)
let below_branch_b = v(vbb) - v(xjunwell.xpump_neg.branch_b)
let below_gate_na = v(vbb) - v(xjunwell.xpump_neg.gate_na)
let below_gate_nb = v(vbb) - v(xjunwell.xpump_neg.gate_nb)
let below_clamp = v(vbb) - v(xjunwell.xpump_ret.clamp_gate)
let below_clamp_n = v(vbb) - v(xjunwell.xpump_ret.clamp_gate_n)
let below_park = v(vbb) - v(xjunwell.xpump_neg.park_gate)
let below_park_n = v(vbb) - v(xjunwell.xpump_neg.park_gate_n)
meas tran below1 max below_branch_a from=100n to=8.1u
meas tran below2 max below_branch_b from=100n to=8.1u
meas tran below3 max below_gate_na from=100n to=8.1u
meas tran below4 max below_gate_nb from=100n to=8.1u
meas tran below5 max below_clamp from=100n to=8.1u
meas tran below6 max below_clamp_n from=100n to=8.1u
meas tran below7 max below_park from=100n to=8.1u
meas tran below8 max below_park_n from=100n to=8.1u
let above = max(max(max(above1, above2), max(above3, above4)), max(max(above5, above6), max(above7, above8)))
let below = max(max(max(below1, below2), max(below3, below4)), max(max(below5, below6), max(below7, below8)))
let fwd_mv = 1e3*max(above, below)

* Report the zero-bias ring rate seen during the first count
meas tran tring_a when v(xjunwell.ring_clk)=0.9 rise=20
meas tran tring_b when v(xjunwell.ring_clk)=0.9 rise=60
let f0_mhz = 40/(tring_b-tring_a)/1e6

let en_us = 0.1
echo "vbb_min_v = $&vbb_min_v"
echo "vbb_max_mv = $&vbb_max_mv"
echo "vbb_end_v = $&vbb_end_v"
echo "f0_mhz = $&f0_mhz"
echo "en_us = $&en_us"
echo "fwd_mv = $&fwd_mv"
.endc
.end
