* Aegen stage rail impedance: stage 1's rail seen from its own pads, all stages on
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 dc 0

* 1 A test current between stage 1's rail and ground pads
iprobe vss_pa1 vdd_pa1 dc 0 ac 1

.control
set num_threads=1
save v(vdd_pa1) v(vss_pa1)
ac dec 400 300meg 10g
let rail = mag(v(vdd_pa1) - v(vss_pa1))
let rail_peak_ohm = vecmax(rail)
print rail_peak_ohm
.endc
.end
