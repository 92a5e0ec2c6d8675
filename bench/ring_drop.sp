Ring drop by body bias, ring alone

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Enable through a kit buffer
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Force the well through 1 kohm
vbias bias 0 0
rbias bias vbb 1k
cwell vbb 0 20p

* Ring with its well junction
xring en ring_out vbb vdd 0 ring
xring_well vbb vdd well_junction area=400 perim=90

* Load the output as the buffer and its wire do
* A kit inverter of the same size stands in, so that every cell of this bench is drawn.
xload ring_out 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
cw_ring_out ring_out 0 3f

.csparam half={vdd/2}

.control
set num_threads=1
save v(ring_out)

* Run zero bias and -1.0 V
echo "ring_drop: well at 0 V"
tran 20p 150n
meas tran ta when v(ring_out)=half rise=4
meas tran tb when v(ring_out)=half rise=12
let f_mhz = 8/(tb-ta)/1e6

echo "ring_drop: well at -1.0 V"
alter vbias dc=-1.0
tran 20p 150n
meas tran ta when v(ring_out)=half rise=4
meas tran tb when v(ring_out)=half rise=12
let f_mhz = 8/(tb-ta)/1e6

* Report against zero bias
let f0_mhz = tran1.f_mhz
let fm1_mhz = tran2.f_mhz
let drop_pct = 100*(f0_mhz-fm1_mhz)/f0_mhz
echo "f0_mhz = $&f0_mhz"
echo "fm1_mhz = $&fm1_mhz"
echo "drop_pct = $&drop_pct"
.endc
.end
