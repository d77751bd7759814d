* Aegen gain book: where the gain goes at 2.4 GHz, four stages on
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 0

.control
set num_threads=1
save all

* bias points
op
let drv_cm = (v(xdut.drv_p) + v(xdut.drv_n)) / 2
let stage_cm = (v(xdut.out1_p) + v(xdut.out1_n)) / 2
let idd_drv = -1e3 * i(vsup_drv)
echo "driver_cm_v = $&drv_cm"
echo "driver_idle_ma = $&idd_drv"
echo "stage_cm_v = $&stage_cm"
print v(xdut.xdriver.gn_p) v(xdut.xdriver.gp_p) v(xdut.xdriver.pb) v(xdut.xdriver.cm) v(xdut.xdriver.ref) v(xdut.xdriver.tail) v(xdut.xdriver.ca) v(xdut.vbd)

* one point at the carrier, unit EMF behind the 100 ohm port
ac lin 1 2.4g 2.4g
let v_pins = v(rf_inp) - v(rf_inn)
let v_gate = v(xdut.xdriver.gn_p) - v(xdut.xdriver.gn_n)
let v_drv = v(xdut.drv_p) - v(xdut.drv_n)
let v_stage = v(xdut.xstage1.gn_p) - v(xdut.xstage1.gn_n)
let v_primary = v(xdut.out1_p) - v(xdut.out1_n)
let pins_db = db(v_pins)
echo "pins_db = $&pins_db"
let input_db = db(v_gate)
let driver_db = db(v_drv / v_gate)
let coupling_db = db(v_stage / v_drv)
let stage_db = db(v_primary / v_stage)
let combiner_db = db(v(rf_load) / v_primary)
let y_in = -i(vport1) / v_pins
let cin_pf = 2e12 * imag(y_in) / (2 * pi * 2.4e9)
let rin_ohm = 1 / real(y_in)
echo "input_db = $&input_db"
echo "driver_db = $&driver_db"
echo "coupling_db = $&coupling_db"
echo "stage_db = $&stage_db"
echo "combiner_db = $&combiner_db"
echo "input_c_pf = $&cin_pf"
echo "input_r_ohm = $&rin_ohm"

* the same steps over the band, for the slopes
ac lin 37 1.5g 3.3g
let v_pins = v(rf_inp) - v(rf_inn)
let v_gate = v(xdut.xdriver.gn_p) - v(xdut.xdriver.gn_n)
let v_drv = v(xdut.drv_p) - v(xdut.drv_n)
let v_stage = v(xdut.xstage1.gn_p) - v(xdut.xstage1.gn_n)
let v_primary = v(xdut.out1_p) - v(xdut.out1_n)
let input_db = db(v_gate)
let driver_db = db(v_drv / v_gate)
let coupling_db = db(v_stage / v_drv)
let stage_db = db(v_primary / v_stage)
let combiner_db = db(v(rf_load) / v_primary)
set wr_singlescale
set wr_vecnames
wrdata gain_book_band.txt input_db driver_db coupling_db stage_db combiner_db
.endc
.end
