* Aegen bypass alone: each rail's peak impedance from its pads, 0.3 to 10 GHz
* No device stands across the rails here. In the whole amplifier the
* devices' own conductance damps the bond-wire loops as well (rail bench),
* so this is the bench that shows what the de-Q branches themselves do,
* as on a rail whose stage is off or still starting.

.include $ROOT/bench/bondwire.spice

xbypass vdd_pa1 vss_pa1 vdd_pa2 vss_pa2 vdd_pa3 vss_pa3 vdd_pa4 vss_pa4 vdd_drv vss_drv pa_bypass
xw_vdd_pa1 vdd_pa1 0 bondwire
xw_vss_pa1 vss_pa1 0 bondwire
xw_vdd_pa2 vdd_pa2 0 bondwire
xw_vss_pa2 vss_pa2 0 bondwire
xw_vdd_pa3 vdd_pa3 0 bondwire
xw_vss_pa3 vss_pa3 0 bondwire
xw_vdd_pa4 vdd_pa4 0 bondwire
xw_vss_pa4 vss_pa4 0 bondwire
xw_vdd_drv vdd_drv 0 bondwire
xw_vss_drv vss_drv 0 bondwire

* 1 A test currents between rail and ground pads, one rail at a time
iprobe vss_pa1 vdd_pa1 dc 0 ac 1
iprobe_drv vss_drv vdd_drv dc 0 ac 0

.control
set num_threads=1
save v(vdd_pa1) v(vss_pa1) v(vdd_drv) v(vss_drv)

* stage 1's rail
ac dec 400 300meg 10g
let rail = mag(v(vdd_pa1) - v(vss_pa1))
let bypass_peak_ohm = vecmax(rail)
print bypass_peak_ohm

* the driver's rail
alter iprobe acmag = 0
alter iprobe_drv acmag = 1
ac dec 400 300meg 10g
let rail = mag(v(vdd_drv) - v(vss_drv))
let bypass_peak_drv_ohm = vecmax(rail)
print bypass_peak_drv_ohm
.endc
.end
