Ring zero-bias rate under mismatch

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Enable through a kit buffer
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Hold the well at zero bias through 1 kohm
rbias 0 vbb 1k
cwell vbb 0 20p

* Ring and buffer into a counter clock pin
xring en ring_out vbb vdd 0 ring
xring_well vbb vdd well_junction area=400 perim=90
xbuf ring_out clk vdd 0 ring_buf

* Load the ring output with its wire in the macro
cw_ring_out ring_out 0 3f
xff clk 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
save v(clk)
echo "ring_mc: one mismatch sample at zero bias"
tran 20p 150n
meas tran ta when v(clk)=0.9 rise=4
meas tran tb when v(clk)=0.9 rise=14
let f0_mhz = 10/(tb-ta)/1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
