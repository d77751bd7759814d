* Aegen compression: ramped drive with four stages on, then two
* The drive is a staircase: a -20 dBm reference held for 20 ns, six ramp-up
* steps of 2 dB (-18 to -8 dBm), then -6 to +10 dBm in 0.5 dB steps, each
* step 5 ns (12 cycles). The ramp-up steps keep each jump small, because a 14 dB
* jump leaves the stages' gate bias moving for several steps.
.param t_ref = 20n t_step = 5n t_lead = 30n
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
benv rf_env 0 v = sqrt(0.8*pwr(10, (time < t_ref ? -20 : (time < t_ref + t_lead ? -18 + 2*floor((time - t_ref)/t_step) : -6 + 0.5*floor((time - t_ref - t_lead)/t_step)))/10))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p)

tran 4p 215n 0 4p
wrdata compression_k4.txt v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p)

* 6 dB back-off: stages 3 and 4 off
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p 215n 0 4p
wrdata compression_k2.txt v(rf_load) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_bias) i(vsup_drv) v(vdd_pa1) v(vss_pa1) v(xdut.xstage1.gn_p) v(xdut.xstage1.gp_p)
.endc
.end
