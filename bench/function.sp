* Aegen function: output power at full drive with 4, 3, 2 and 1 stages on
* Full drive is +8 dBm at every corner, 2 dB over the highest input P1dB of the
* compression bench (5.8 dBm, ss_hot).
* Each pattern starts from idle with the RF on and runs 60 ns, so that every
* bias node has settled when the post script reads its last two windows.
.param pin_dbm = 8
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 {sqrt(800*1e-3*10**(pin_dbm/10))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_load) v(xdut.xstage4.gn_p) v(xdut.xstage4.gp_p) i(vsup_pa4) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

* stages switch off from the top, en1 stays on
tran 4p 60n 0 4p
wrdata function_k4.txt v(rf_load) v(xdut.xstage4.gn_p) v(xdut.xstage4.gp_p) i(vsup_pa4) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p 60n 0 4p
wrdata function_k3.txt v(rf_load) v(xdut.xstage4.gn_p) v(xdut.xstage4.gp_p) i(vsup_pa4) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

alterparam en3_from = 0
alterparam en3_to = 0
reset
tran 4p 60n 0 4p
wrdata function_k2.txt v(rf_load) v(xdut.xstage4.gn_p) v(xdut.xstage4.gp_p) i(vsup_pa4) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

alterparam en2_from = 0
alterparam en2_to = 0
reset
tran 4p 60n 0 4p
wrdata function_k1.txt v(rf_load) v(xdut.xstage4.gn_p) v(xdut.xstage4.gp_p) i(vsup_pa4) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)
.endc
.end
