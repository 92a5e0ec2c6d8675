Ring stage noise at its switching point

@PRELUDE@

* Supply
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
cdec vdd 0 100n

* Hold the well at zero bias
vwell vbb 0 0

* Drive one stage into the next two
vin in 0 dc {vdd/2} ac 1
xstage out in vbb vdd 0 ring_stage
xnext next out vbb vdd 0 ring_stage
xlast last next vbb vdd 0 ring_stage

.csparam supply_level={vdd}

.control
set num_threads=1

* Find the level where the output equals the input
dc vin 0 $&supply_level 0.5m
let gap = v(out) - v(in)
let switch_v = -1
meas dc switch_v when gap=0 cross=1
if switch_v > 0
  echo "result switch_v $&switch_v"

  * Integrate the output noise over the band
  alter vin dc=$&switch_v
  noise v(out) vin dec 50 @BAND_LOW@ @BAND_HIGH@
  setplot noise2
  let noise_v = onoise_total
  echo "result noise_v $&noise_v"
end
.endc
.end
