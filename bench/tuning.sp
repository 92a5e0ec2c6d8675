Ring tuning by body bias

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n
vmeter vdd vdd_ring 0

* Enable through a kit buffer
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Force the well through 1 kohm
vbias bias 0 0
rbias bias vbb 1k
cwell vbb 0 20p

* Ring and buffer into a counter clock pin
xring en ring_out vbb vdd_ring 0 ring
xring_well vbb vdd well_junction area=400 perim=90
xbuf ring_out clk vdd 0 ring_buf

* Load the ring output with its wire in the macro
cw_ring_out ring_out 0 3f
xff clk 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(clk) v(xring.n5) v(xring.n6) v(vdd_ring) i(vmeter)

* Run four well levels
echo "tuning: well at 0 V"
tran 20p 150n
meas tran ta when v(clk)=0.9 rise=4
meas tran tb when v(clk)=0.9 rise=12
let f_mhz = 8/(tb-ta)/1e6
let pring = v(vdd_ring)*i(vmeter)
meas tran ring_power avg pring from=ta to=tb
meas tran tfall trig v(xring.n5) val=0.9 rise=6 targ v(xring.n6) val=0.9 fall=6
meas tran trise trig v(xring.n5) val=0.9 fall=6 targ v(xring.n6) val=0.9 rise=6
let ring_power_mw = ring_power*1e3
let fall_share_pct = 100*tfall/(tfall+trise)

echo "tuning: well at -0.25 V"
alter vbias dc=-0.25
tran 20p 150n
meas tran ta when v(clk)=0.9 rise=4
meas tran tb when v(clk)=0.9 rise=12
let f_mhz = 8/(tb-ta)/1e6

echo "tuning: well at -0.5 V"
alter vbias dc=-0.5
tran 20p 150n
meas tran ta when v(clk)=0.9 rise=4
meas tran tb when v(clk)=0.9 rise=12
let f_mhz = 8/(tb-ta)/1e6

echo "tuning: well at -1.0 V"
alter vbias dc=-1.0
tran 20p 150n
meas tran ta when v(clk)=0.9 rise=4
meas tran tb when v(clk)=0.9 rise=12
let f_mhz = 8/(tb-ta)/1e6

* Report against zero bias
let f0_mhz = tran1.f_mhz
let fm1_mhz = tran4.f_mhz
let drop_pct = 100*(f0_mhz-fm1_mhz)/f0_mhz
let pcode_estimate = f0_mhz*0.8

* Slope near lock, k = 60, from the two points around it
let lock_mhz = f0_mhz*60/64
let slope_upper = (tran1.f_mhz-tran2.f_mhz)/0.25
let slope_lower = (tran2.f_mhz-tran3.f_mhz)/0.25
let counts_per_volt = 0.8*slope_upper
if tran2.f_mhz > lock_mhz
  let counts_per_volt = 0.8*slope_lower
end
let ring_power_mw = tran1.ring_power_mw
let fall_share_pct = tran1.fall_share_pct

echo "f0_mhz = $&f0_mhz"
echo "fm1_mhz = $&fm1_mhz"
echo "drop_pct = $&drop_pct"
echo "pcode_estimate = $&pcode_estimate"
echo "counts_per_volt = $&counts_per_volt"
echo "ring_power_mw = $&ring_power_mw"
echo "fall_share_pct = $&fall_share_pct"
.endc
.end
