* Aegen rail impedance: stage 1's rail and the driver's, each seen from its own pads, all stages on
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 dc 0

* 1 A test currents between rail and ground pads, one rail at a time
iprobe vss_pa1 vdd_pa1 dc 0 ac 1
iprobe_drv vss_drv vdd_drv dc 0 ac 0

.control
set num_threads=1
save v(vdd_pa1) v(vss_pa1) v(vdd_drv) v(vss_drv)

* stage 1
ac dec 400 300meg 10g
let rail = mag(v(vdd_pa1) - v(vss_pa1))
let rail_peak_ohm = vecmax(rail)
print rail_peak_ohm
ac lin 1 4.8g 4.8g
let rail_2f0_ohm = mag(v(vdd_pa1) - v(vss_pa1))
print rail_2f0_ohm

* driver
alter iprobe acmag = 0
alter iprobe_drv acmag = 1
ac dec 400 300meg 10g
let rail = mag(v(vdd_drv) - v(vss_drv))
let rail_peak_drv_ohm = vecmax(rail)
print rail_peak_drv_ohm
ac lin 1 4.8g 4.8g
let rail_2f0_drv_ohm = mag(v(vdd_drv) - v(vss_drv))
print rail_2f0_drv_ohm
.endc
.end
