* Aegen quiescent currents: all stages on, then three, two and one
.include $ROOT/bench/package.spice
.include $ROOT/cells/aegen_pa.spice
venv rf_env 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_drv) i(vsup_bias) v(xdut.vbn) v(vss) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

tran 50p 60n 0 50p
wrdata bias_k4.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_drv) i(vsup_bias) v(xdut.vbn) v(vss) v(xdut.out1_p) v(xdut.out1_n) v(vdd_pa1) v(vss_pa1)

alterparam en4_from = 0
alterparam en4_to = 0
reset
tran 50p 60n 0 50p
wrdata bias_k3.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_drv) i(vsup_bias) v(xdut.vbn) v(vss)

alterparam en3_from = 0
alterparam en3_to = 0
reset
tran 50p 60n 0 50p
wrdata bias_k2.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_drv) i(vsup_bias) v(xdut.vbn) v(vss)

alterparam en2_from = 0
alterparam en2_to = 0
reset
tran 50p 60n 0 50p
wrdata bias_k1.txt i(vsup_pa1) i(vsup_pa2) i(vsup_pa3) i(vsup_pa4) i(vsup_drv) i(vsup_bias) v(xdut.vbn) v(vss)
.endc
.end
