* Aegen bias loops: return ratio of the vbn loop in pa_bias and of
* the driver's and the first stage's common-mode loops
* A unit AC voltage is injected at each loop's probe in turn, in the whole
* amplifier with all four stages on, so the lines carry their real loads.
* bench/bias_loop.py places each probe at its loop amplifier's gate input,
* whose impedance is far above the sensed node's, so the voltage-injection
* ratio is the loop gain.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alter @v.xdut.xbias.vprobe_n[acmag] = 1
ac dec 40 1k 10g
let loop_n = -v(xdut.xbias.dn_lift)/v(xdut.xbias.dn_lift_sense)
wrdata bias_loop_n.txt loop_n

alter @v.xdut.xbias.vprobe_n[acmag] = 0
alter @v.xdut.xdriver.vprobe_drv[acmag] = 1
ac dec 40 1k 10g
let loop_drv = -v(xdut.xdriver.cm)/v(xdut.xdriver.cm_sense)
wrdata bias_loop_drv.txt loop_drv

alter @v.xdut.xdriver.vprobe_drv[acmag] = 0
alter @v.xdut.xstage1.vprobe_stage[acmag] = 1
ac dec 40 1k 10g
let loop_stage = -v(xdut.xstage1.cm)/v(xdut.xstage1.cm_sense)
wrdata bias_loop_stage.txt loop_stage
.endc
.end
