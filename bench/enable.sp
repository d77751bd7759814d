* Aegen enable transients: bias lines and drains' common mode with RF on
* RF at about P1dB drive runs from the start, and the enables step at 6 ns.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
.param t_en = 6n
.param env_on = 1.4
venv rf_env 0 dc {env_on}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vbn) v(xdut.xstage4.pb) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n) v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n) v(xdut.drv_p) v(xdut.drv_n) v(vss_drv) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

* en4 on, three stages already on
alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 1
reset
tran 8p 54n 0 8p
wrdata enable_en4.txt v(xdut.vbn) v(xdut.xstage4.pb) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n) v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n) v(xdut.drv_p) v(xdut.drv_n) v(vss_drv) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

* reference: the same three on, en4 held low
alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 8p 54n 0 8p
wrdata enable_en4_ref.txt v(xdut.vbn) v(xdut.xstage4.pb) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n) v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n) v(xdut.drv_p) v(xdut.drv_n) v(vss_drv) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

* all four on from all off
alterparam en1_from = 0
alterparam en1_to = 1
alterparam en2_from = 0
alterparam en2_to = 1
alterparam en3_from = 0
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 1
reset
tran 8p 54n 0 8p
wrdata enable_all.txt v(xdut.vbn) v(xdut.xstage4.pb) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n) v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n) v(xdut.drv_p) v(xdut.drv_n) v(vss_drv) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)

* reference: all four on from the start
alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 1
alterparam en4_to = 1
reset
tran 8p 54n 0 8p
wrdata enable_all_ref.txt v(xdut.vbn) v(xdut.xstage4.pb) v(xdut.out1_p) v(xdut.out1_n) v(xdut.out2_p) v(xdut.out2_n) v(xdut.out3_p) v(xdut.out3_n) v(xdut.out4_p) v(xdut.out4_n) v(xdut.drv_p) v(xdut.drv_n) v(vss_drv) i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4)
.endc
.end
