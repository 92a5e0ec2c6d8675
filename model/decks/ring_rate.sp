Ring rate at one well level

@PRELUDE@

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Enable through a kit buffer
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Force the well through 1 kohm
vbias bias 0 @LEVEL@
rbias bias vbb 1k
cwell vbb 0 20p

* Ring and buffer into a counter clock pin
xring en ring_out vbb vdd 0 ring
xring_well vbb vdd well_junction area=400 perim=90
xbuf ring_out clk vdd 0 ring_buf

* Load the ring output with its wire in the macro
cw_ring_out ring_out 0 3f
xff clk 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.csparam half_supply={vdd/2}

.control
set num_threads=1
save v(clk) v(xring.n5)
tran 20p 200n

* Time twelve periods after the start
let first = -1
let last = -1
meas tran first when v(clk)=half_supply rise=4
meas tran last when v(clk)=half_supply rise=16
if first > 0 and last > first
  let f_mhz = 12/(last - first)/1e6
  echo "result f_mhz $&f_mhz"
end

* Take the edge slopes at the stage's switching point
* Left out, with its results, when no switching point is given.
@SLOPE@
.endc
.end
