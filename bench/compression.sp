* Aegen compression: drive staircase with four stages on, then two
* The post script reads the steps and their drive from v(rf_env), so the
* staircase is timed in bench/staircase.spice alone.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
.include $ROOT/bench/staircase.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_env) v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(vdd_drv) v(vss_drv) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p) @m.xdut.xdriver.xside_p.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdriver.xside_p.xmp2.msky130_fd_pr__pfet_01v8[id] v(xdut.drv_p)

* four stages on
tran 4p $&t_stop 0 4p
wrdata compression_k4.txt v(rf_env) v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(vdd_drv) v(vss_drv) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p) @m.xdut.xdriver.xside_p.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdriver.xside_p.xmp2.msky130_fd_pr__pfet_01v8[id] v(xdut.drv_p)

* stages 3 and 4 off
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p $&t_stop 0 4p
wrdata compression_k2.txt v(rf_env) v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(vdd_drv) v(vss_drv) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p) @m.xdut.xdriver.xside_p.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdriver.xside_p.xmp2.msky130_fd_pr__pfet_01v8[id] v(xdut.drv_p)
.endc
.end
