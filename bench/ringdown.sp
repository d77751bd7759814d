* Aegen ring-down: enable steps through every pattern, and RF removal
* Steps come at 5 ns. RF at about P1dB drive is removed at 15 ns with a 100 ps edge.
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
.param t_en = 5n
.param env_on = 0 t_off = 15n
venv rf_env 0 pwl(0 {env_on} {t_off} {env_on} {t_off+100p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

* enable steps, no RF
alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 1
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_en4_off.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 1
reset
tran 10p 30n 0 10p
wrdata ringdown_en4_on.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 0
alterparam en2_from = 1
alterparam en2_to = 0
alterparam en3_from = 1
alterparam en3_to = 0
alterparam en4_from = 1
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_all_off.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 0
alterparam en1_to = 1
alterparam en2_from = 0
alterparam en2_to = 1
alterparam en3_from = 0
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 1
reset
tran 10p 30n 0 10p
wrdata ringdown_all_on.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k3_k2.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 0
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k2_k1.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 0
alterparam en2_from = 0
alterparam en2_to = 0
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k1_k0.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 0
alterparam en1_to = 1
alterparam en2_from = 0
alterparam en2_to = 0
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k0_k1.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 0
alterparam en2_to = 1
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k1_k2.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 0
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 10p 30n 0 10p
wrdata ringdown_k2_k3.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

* RF removed in each pattern with stages on
alterparam env_on = 1.4
alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 1
alterparam en4_to = 1
reset
tran 4p 40n 0 4p
wrdata ringdown_rf_off_k4.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 1
alterparam en3_to = 1
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p 40n 0 4p
wrdata ringdown_rf_off_k3.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 1
alterparam en2_to = 1
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p 40n 0 4p
wrdata ringdown_rf_off_k2.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

alterparam en1_from = 1
alterparam en1_to = 1
alterparam en2_from = 0
alterparam en2_to = 0
alterparam en3_from = 0
alterparam en3_to = 0
alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 4p 40n 0 4p
wrdata ringdown_rf_off_k1.txt v(rf_load) v(vdd_pa1) v(vss_pa1) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa2) v(vss_pa2) v(xdut.out2_p) v(xdut.out2_n) v(vdd_pa3) v(vss_pa3) v(xdut.out3_p) v(xdut.out3_n) v(vdd_pa4) v(vss_pa4) v(xdut.out4_p) v(xdut.out4_n)

.endc
.end
